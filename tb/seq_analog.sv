`timescale 1ns/1ps
module seq_analog #(
    parameter real REFERENCE = 2.5,      // V
    parameter real STEP      = 1.4e-3,   // V of threshold a trim code
    parameter real DECISION  = 60.0      // ns from ck rising to comp: comparator, latch and lvldn
) (
    input  logic       cal,
    input  logic       trk,
    input  logic       smp,
    input  logic       ck,
    input  logic [4:0] trim,
    input  logic [9:0] bits,
    input  real        vin,       // V at the macro's input
    input  real        offset,    // V of top less vcm at mid-code in calibration, before trim
    output logic       comp
);
    real held = 0.0;
    real top = 0.0;
    int  decisions = 0;
    int  misplaced = 0;

    function automatic real dac(input logic [9:0] code);
        return code * REFERENCE / 1024.0;
    endfunction

    // The trimdac puts the conversion thresholds at (trim - 15.5) steps, symmetric about zero, and takes them half
    // a step lower while cal is high, so that a plain binary search ends on the threshold nearest the offset.
    function automatic real threshold(input logic [4:0] code, input logic calibrating);
        return (code - (calibrating ? 16.0 : 15.5)) * STEP;
    endfunction

    // top plate
    // The bottom plates follow the bus while trk is high, so the top plate holds the input of the moment smp opens.
    always @(negedge smp) held = cal ? REFERENCE / 2.0 : vin;

    // comparator
    // A decision with the top plate still tied to vcm or the bottom plates still on the bus reads nothing: it
    // is counted and returns x.
    initial comp = 1'b0;
    always @(posedge ck) begin
        decisions = decisions + 1;
        if (smp !== 1'b0 || trk !== 1'b0 || $isunknown(bits) || $isunknown(trim) || $isunknown(cal)) begin
            misplaced = misplaced + 1;
            comp <= #(DECISION) 1'bx;
        end else begin
            top = dac(bits) - held + offset;
            comp <= #(DECISION) (top > threshold(trim, cal));
        end
    end
endmodule
