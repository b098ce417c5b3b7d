`timescale 1ns/1ps
module seq_reset_tb;
    import sar_timing::*;
    localparam real PERIOD      = PERIOD_NS;   // the first rising edge comes at half a period
    localparam real CHECK_FROM  = 2.0;       // ns: every output is known from here on
    localparam real RELEASE     = RELEASE_NS;
    localparam int  CYCLE_LIMIT = 400;       // the whole sequence takes about 190

    // rst_n is low from the start, with no edge for the registers to see
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 1.0;
    real        offset = 2.0e-3;
    wire        cal, trk, smp, ck, comp, valid, cal_done;
    wire  [4:0] trim;
    wire  [9:0] bits, code;

    sar_seq dut (.*);
    seq_analog analog (.*);

    always #(PERIOD / 2) clk = ~clk;

    // time-out
    int cycles = 0;
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("timeout: no end within %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    // one flag for each output, set the first time it is seen unknown
    localparam int OUTPUTS = 9;
    string    names [OUTPUTS] = '{"cal", "trk", "smp", "ck", "trim", "bits", "code", "valid", "cal_done"};
    bit       unknown [OUTPUTS];
    int       inspections = 0;

    task automatic inspect();
        bit now [OUTPUTS];
        if ($realtime < CHECK_FROM) return;
        inspections = inspections + 1;
        now = '{$isunknown(cal), $isunknown(trk), $isunknown(smp), $isunknown(ck), $isunknown(trim),
                $isunknown(bits), $isunknown(code), $isunknown(valid), $isunknown(cal_done)};
        foreach (now[n])
            if (now[n] && !unknown[n]) begin
                unknown[n] = 1'b1;
                $display("UNKNOWN at %.1f ns: %s", $realtime, names[n]);
            end
    endtask

    initial #(CHECK_FROM) inspect();
    always @(cal, trk, smp, ck, trim, bits, code, valid, cal_done) inspect();
    always @(clk) #1 inspect();

    task automatic wait_cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    int count;
    initial begin
        // reset from power-up, calibration and three conversions
        wait_cycles(4);
        #(RELEASE) rst_n = 1'b1;
        wait_cycles(48 + 3 * 16);

        // a one-cycle reset in a conversion, the fresh calibration and two conversions
        wait_cycles(8);
        #(RELEASE) rst_n = 1'b0;
        wait_cycles(1);
        #(RELEASE) rst_n = 1'b1;
        wait_cycles(48 + 2 * 16);

        count = 0;
        foreach (unknown[n]) count = count + unknown[n];
        $display("inspections = %0d", inspections);
        $display("unknown_outputs = %0d", count);
        $finish;
    end
endmodule
