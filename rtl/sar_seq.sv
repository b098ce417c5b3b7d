// sar_seq: sequencer of nukrail_sar10 (sg13g2_stdcell, DVDD domain).
//
// One conversion is 16 clk cycles (4 MHz: 250 ns a cycle), numbered by `cyc`:
//   15, 0..3  track: smp (top plates to vcm) from the rising edge of 15, trk (bottom plates to the bus) from the
//             falling edge of 15; 1.25 us of tracking
//   4         rising edge: smp falls, the sampling instant; MSB trial set. Falling edge: trk falls, the bottom
//             plates go to vref (bit = 1) or avss
//   5..14     one bit a cycle: the comparator clock ck is high in the second half (ck = !clk & ck_en); the
//             result comp is taken at the next rising edge, which clears the trial bit if comp = 1 (trial code
//             above the input) and sets the next trial bit
//   15        code loads at the rising edge; valid is high for this cycle
// Reset (rst_n low, asynchronous assert, release synchronised by two flops): track, cal = 1 (inmux on vmid),
// trim = 10000, ck low. After release: CAL_TRACK cycles of tracking vmid (the input settles after the inmux has
// switched and after any disturbance of vmid), one sample at mid-code, then a 5-step binary search of the trim
// code, one decision a cycle (comp = 1: the offset is above the threshold, keep the trial bit), then cal_done
// and conversions.
`timescale 1ns/1ps
module sar_seq #(
    parameter int CAL_TRACK = 40   // cycles of tracking vmid after reset release (the row allows 64 in all)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,       // comparator result: 1 when top is above vcm by more than the threshold
    output logic       cal,        // 1: inmux passes vmid
    output logic       trk,        // 1: bottom plates on the bus (tgsw and the dacdrv bus switches)
    output logic       smp,        // 1: top plates to vcm (topsw)
    output logic       ck,         // comparator clock, high to evaluate
    output logic [4:0] trim,       // comparator trim code
    output logic [9:0] bits,       // DAC bits in conversion
    output logic [9:0] code,       // result, held until the next valid
    output logic       valid,      // high for one cycle at the end of every conversion
    output logic       cal_done    // high after calibration until the next reset
);
    // reset: asynchronous assert, synchronised release
    logic rst_s1, rst_s2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
        else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};
    wire rn = rst_s2;

    localparam int CW = 6;
    logic [CW-1:0] ccnt;           // calibration cycle count
    logic [3:0]    cyc;            // conversion cycle
    logic          running;        // calibration done, converting
    logic          ck_en;          // ck allowed in the second half of this cycle
    logic          trk_p;          // track request, taken into trk at the falling edge
    logic [9:0]    sar;            // the conversion's trial bit (one-hot), 0 when idle
    logic [4:0]    tsar;           // the trim search's trial bit (one-hot), 0 when idle

    always_ff @(posedge clk or negedge rn) begin
        if (!rn) begin
            ccnt <= '0; cyc <= 4'd15; running <= 1'b0;
            cal <= 1'b1; smp <= 1'b1; trk_p <= 1'b1; ck_en <= 1'b0;
            trim <= 5'b10000; tsar <= 5'b10000; bits <= '0; sar <= '0;
            code <= '0; valid <= 1'b0; cal_done <= 1'b0;
        end else if (!running) begin
            // calibration: CAL_TRACK cycles of track, sample at mid-code, settle, five trim decisions
            ccnt <= ccnt + 1'b1;
            if (ccnt == CW'(CAL_TRACK - 1)) begin
                smp <= 1'b0; trk_p <= 1'b0; bits <= 10'b1000000000;    // mid-code
            end
            if (ccnt == CW'(CAL_TRACK)) ck_en <= 1'b1;                  // DAC settled: first decision next
            if (ccnt >= CW'(CAL_TRACK + 1) && tsar != 5'b0) begin
                // decision on the trial bit tsar: keep it if comp = 1 (offset above the threshold)
                trim  <= (comp ? trim : (trim & ~tsar)) | (tsar >> 1);
                tsar  <= tsar >> 1;
                if (tsar == 5'b00001) begin
                    ck_en <= 1'b0; cal <= 1'b0; cal_done <= 1'b1; running <= 1'b1;
                    bits <= '0; smp <= 1'b1; trk_p <= 1'b1; cyc <= 4'd15;
                end
            end
        end else begin
            cyc   <= cyc + 1'b1;                   // wraps 15 -> 0
            valid <= 1'b0;
            case (cyc)
                4'd3: begin smp <= 1'b0; trk_p <= 1'b0; bits <= 10'b1000000000; sar <= 10'b1000000000; end
                4'd4: ck_en <= 1'b1;
                default: ;
            endcase
            if (cyc >= 4'd5 && cyc <= 4'd14) begin
                // decision on the trial bit sar: comp = 1 means the trial code is above the input
                bits <= (comp ? (bits & ~sar) : bits) | (sar >> 1);
                sar  <= sar >> 1;
                if (cyc == 4'd14) begin
                    code  <= comp ? (bits & ~sar) : bits;
                    valid <= 1'b1;
                    ck_en <= 1'b0;
                    smp   <= 1'b1; trk_p <= 1'b1;
                end
            end
            if (cyc == 4'd15) bits <= '0;
        end
    end

    // trk changes at the falling edge, half a cycle after smp: smp opens first (bottom-plate sampling)
    always_ff @(negedge clk or negedge rn)
        if (!rn) trk <= 1'b1;
        else     trk <= trk_p;

    // ck: high in the second half of an enabled cycle; ck_en changes only while clk is high
    assign ck = ck_en & ~clk;
endmodule
