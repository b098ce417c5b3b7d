`timescale 1ns/1ps
module sar_seq #(
    parameter int CAL_TRACK = sar_timing::CAL_TRACK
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

    // registered outputs
    logic       cal_reg, trk_reg, smp_reg, valid_reg, cal_done_reg;
    logic [4:0] trim_reg;
    logic [9:0] bits_reg, code_reg;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            cal_count <= '0; cycle <= 4'd15; converting <= 1'b0;
            cal_reg <= 1'b1; smp_reg <= 1'b1; trk_next <= 1'b1; ck_enable <= 1'b0;
            trim_reg <= 5'b10000; trim_trial <= 5'b10000; bits_reg <= '0; trial <= '0;
            code_reg <= '0; valid_reg <= 1'b0; cal_done_reg <= 1'b0;
        end else if (!converting) begin
            // calibration: track vmid, sample at mid-code, settle, five trim decisions
            cal_count <= cal_count + 1'b1;
            if (cal_count == COUNT_WIDTH'(CAL_TRACK - 1)) begin
                smp_reg <= 1'b0; trk_next <= 1'b0; bits_reg <= 10'b1000000000;
            end
            if (cal_count == COUNT_WIDTH'(CAL_TRACK)) ck_enable <= 1'b1;
            if (cal_count >= COUNT_WIDTH'(CAL_TRACK + 1) && trim_trial != 5'b0) begin
                // comp = 1: the offset is above the threshold, keep the trial bit
                trim_reg   <= (comp ? trim_reg : (trim_reg & ~trim_trial)) | (trim_trial >> 1);
                trim_trial <= trim_trial >> 1;
                if (trim_trial == 5'b00001) begin
                    ck_enable <= 1'b0; cal_reg <= 1'b0; cal_done_reg <= 1'b1; converting <= 1'b1;
                    bits_reg <= '0; smp_reg <= 1'b1; trk_next <= 1'b1; cycle <= 4'd15;
                end
            end
        end else begin
            // conversion: track in cycles 15 and 0..3, sample at the rising edge of 4, one bit a cycle in 5..14
            cycle     <= cycle + 1'b1;
            valid_reg <= 1'b0;
            case (cycle)
                4'd3: begin
                    smp_reg <= 1'b0; trk_next <= 1'b0; bits_reg <= 10'b1000000000; trial <= 10'b1000000000;
                end
                4'd4: ck_enable <= 1'b1;
                default: ;
            endcase
            if (cycle >= 4'd5 && cycle <= 4'd14) begin
                // comp = 1: the trial code is above the input, clear the trial bit
                bits_reg <= (comp ? (bits_reg & ~trial) : bits_reg) | (trial >> 1);
                trial    <= trial >> 1;
                if (cycle == 4'd14) begin
                    code_reg  <= comp ? (bits_reg & ~trial) : bits_reg;
                    valid_reg <= 1'b1;
                    ck_enable <= 1'b0;
                    smp_reg   <= 1'b1; trk_next <= 1'b1;
                end
            end
            if (cycle == 4'd15) bits_reg <= '0;
        end
    end

    // trk moves at the falling edge, half a cycle after smp, so that smp opens first (bottom-plate sampling)
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) trk_reg <= 1'b1;
        else        trk_reg <= trk_next;

    // Every output also takes its reset value from rst_n directly. The registers reset on an edge of rst_n or of
    // clk, so a reset held from power-up would otherwise leave the outputs unknown until the first clock edge.
    assign cal      = cal_reg | ~rst_n;
    assign trk      = trk_reg | ~rst_n;
    assign smp      = smp_reg | ~rst_n;
    assign trim     = rst_n ? trim_reg : 5'b10000;
    assign bits     = bits_reg & {10{rst_n}};
    assign code     = code_reg & {10{rst_n}};
    assign valid    = valid_reg & rst_n;
    assign cal_done = cal_done_reg & rst_n;

    // ck_enable changes only while clk is high
    assign ck = ck_enable & ~clk & rst_n;
endmodule
