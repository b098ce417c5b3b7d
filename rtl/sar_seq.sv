`timescale 1ns/1ps
module sar_seq #(
    parameter int CAL_TRACK = 40   // cycles of tracking vmid after reset release (the row allows 64 in all)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,       // 1 when top is above vcm by more than the threshold
    output logic       cal,        // 1: inmux passes vmid
    output logic       trk,        // 1: bottom plates on the bus
    output logic       smp,        // 1: top plates to vcm
    output logic       ck,         // comparator clock, high to evaluate
    output logic [4:0] trim,
    output logic [9:0] bits,
    output logic [9:0] code,       // held until the next valid
    output logic       valid,      // high for one cycle at the end of every conversion
    output logic       cal_done    // high after calibration until the next reset
);
    // reset release synchroniser
    logic release_1, release_2;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {release_2, release_1} <= 2'b00;
        else        {release_2, release_1} <= {release_1, 1'b1};
    wire run_n = release_2;

    localparam int COUNT_WIDTH = 6;
    logic [COUNT_WIDTH-1:0] cal_count;
    logic [3:0]             cycle;
    logic                   converting;
    logic                   ck_enable;     // ck in the second half of this cycle
    logic                   trk_next;      // taken into trk at the falling edge
    logic [9:0]             trial;         // one-hot trial bit of the conversion, 0 when idle
    logic [4:0]             trim_trial;    // one-hot trial bit of the trim search, 0 when idle

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cal_count <= '0; cycle <= 4'd15; converting <= 1'b0;
            cal <= 1'b1; smp <= 1'b1; trk_next <= 1'b1; ck_enable <= 1'b0;
            trim <= 5'b10000; trim_trial <= 5'b10000; bits <= '0; trial <= '0;
            code <= '0; valid <= 1'b0; cal_done <= 1'b0;
        end else if (!converting) begin
            // calibration: track vmid, sample at mid-code, settle, five trim decisions
            cal_count <= cal_count + 1'b1;
            if (cal_count == COUNT_WIDTH'(CAL_TRACK - 1)) begin
                smp <= 1'b0; trk_next <= 1'b0; bits <= 10'b1000000000;
            end
            if (cal_count == COUNT_WIDTH'(CAL_TRACK)) ck_enable <= 1'b1;
            if (cal_count >= COUNT_WIDTH'(CAL_TRACK + 1) && trim_trial != 5'b0) begin
                // comp = 1: the offset is above the threshold, keep the trial bit
                trim       <= (comp ? trim : (trim & ~trim_trial)) | (trim_trial >> 1);
                trim_trial <= trim_trial >> 1;
                if (trim_trial == 5'b00001) begin
                    ck_enable <= 1'b0; cal <= 1'b0; cal_done <= 1'b1; converting <= 1'b1;
                    bits <= '0; smp <= 1'b1; trk_next <= 1'b1; cycle <= 4'd15;
                end
            end
        end else begin
            // conversion: track in cycles 15 and 0..3, sample at the rising edge of 4, one bit a cycle in 5..14
            cycle <= cycle + 1'b1;
            valid <= 1'b0;
            case (cycle)
                4'd3: begin smp <= 1'b0; trk_next <= 1'b0; bits <= 10'b1000000000; trial <= 10'b1000000000; end
                4'd4: ck_enable <= 1'b1;
                default: ;
            endcase
            if (cycle >= 4'd5 && cycle <= 4'd14) begin
                // comp = 1: the trial code is above the input, clear the trial bit
                bits  <= (comp ? (bits & ~trial) : bits) | (trial >> 1);
                trial <= trial >> 1;
                if (cycle == 4'd14) begin
                    code      <= comp ? (bits & ~trial) : bits;
                    valid     <= 1'b1;
                    ck_enable <= 1'b0;
                    smp       <= 1'b1; trk_next <= 1'b1;
                end
            end
            if (cycle == 4'd15) bits <= '0;
        end
    end

    // trk moves at the falling edge, half a cycle after smp, so that smp opens first (bottom-plate sampling)
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) trk <= 1'b1;
        else        trk <= trk_next;

    // ck_enable changes only while clk is high
    assign ck = ck_enable & ~clk;
endmodule
