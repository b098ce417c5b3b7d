`timescale 1ns/1ps
module seq_tb;
    import sar_timing::*;
    localparam real PERIOD      = PERIOD_NS;
    localparam real RELEASE     = RELEASE_NS;
    localparam real REFERENCE   = 2.5;
    localparam real LSB         = REFERENCE / 1024.0;
    localparam real STEP        = 1.4e-3;
    localparam int  CAL_LIMIT   = 64;             // cycles from reset release to cal_done
    localparam int  CONVERSION  = CONVERSION_CYCLES;
    localparam int  CYCLE_LIMIT = 20000;          // the whole sequence takes about 2300

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        offset = 0.0;
    wire        cal, trk, smp, ck, comp, valid, cal_done;
    wire  [4:0] trim;
    wire  [9:0] bits, code;

    sar_seq dut (.*);
    seq_analog #(.REFERENCE(REFERENCE), .STEP(STEP)) analog (.*);

    always #(PERIOD / 2) clk = ~clk;

    int checks = 0;
    int failures = 0;

    function automatic void check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL at %.1f ns: %s", $realtime, what);
        end
    endfunction

    // time-out
    int cycles = 0;
    always @(posedge clk) begin
        cycles = cycles + 1;
        if (cycles > CYCLE_LIMIT) begin
            $display("timeout: no end within %0d cycles", CYCLE_LIMIT);
            $fatal(1);
        end
    end

    // expected figures
    // the trim code whose conversion threshold, at (code - 15.5) steps, lies nearest the offset
    function automatic int nearest_trim(input real v);
        int k;
        k = $rtoi($floor(v / STEP + 16.0));
        return k < 0 ? 0 : (k > 31 ? 31 : k);
    endfunction

    // what the trim leaves: top less vcm at mid-code less the conversion threshold
    function automatic real residual(input real v, input int k);
        return v - (k - 15.5) * STEP;
    endfunction

    // comp = 1 when the trial code lies above the input less the residual, so each code spans one LSB from there
    function automatic int expected_code(input real v, input real left);
        real x;
        x = $floor((v - left) / LSB);
        return x < 0.0 ? 0 : (x > 1023.0 ? 1023 : $rtoi(x));
    endfunction

    // reset state
    task automatic check_reset_state(input string when);
        check(trk === 1'b1 && smp === 1'b1, $sformatf("%s: trk %b smp %b, not tracking", when, trk, smp));
        check(cal === 1'b1, $sformatf("%s: cal %b, not 1", when, cal));
        check(trim === 5'b10000, $sformatf("%s: trim %b, not 10000", when, trim));
        check(ck === 1'b0, $sformatf("%s: ck %b, not low", when, ck));
        check(valid === 1'b0 && cal_done === 1'b0, $sformatf("%s: valid %b cal_done %b, not low", when, valid,
                                                              cal_done));
    endtask

    always @(negedge clk) if (rst_n === 1'b0) check_reset_state("in reset");

    // track and sample
    // In conversion the track lasts five cycles, and trk falls half a cycle after smp, so that the top plate opens
    // while the bottom plates are still on the bus.
    real smp_rose = 0.0;
    real smp_fell = 0.0;
    always @(posedge smp) smp_rose = $realtime;
    always @(negedge smp) begin
        smp_fell = $realtime;
        if (rst_n === 1'b1) check(trk === 1'b1, "smp fell after trk");
        if (rst_n === 1'b1 && cal_done === 1'b1)
            check($realtime - smp_rose > 5 * PERIOD - 0.01 && $realtime - smp_rose < 5 * PERIOD + 0.01,
                  $sformatf("track of %.1f ns in a conversion, not five cycles", $realtime - smp_rose));
    end
    always @(negedge trk)
        if (rst_n === 1'b1)
            check(smp === 1'b0 && $realtime - smp_fell > PERIOD / 2 - 0.01 && $realtime - smp_fell < PERIOD / 2 + 0.01,
                  $sformatf("trk fell %.1f ns after smp, not half a cycle", $realtime - smp_fell));

    // decisions: five in calibration, ten in each conversion
    int decisions = 0;
    always @(negedge smp) decisions = 0;
    always @(posedge ck) decisions = decisions + 1;
    always @(posedge cal_done) check(decisions == 5, $sformatf("%0d trim decisions, not 5", decisions));
    always @(posedge valid) check(decisions == 10, $sformatf("%0d decisions in a conversion, not 10", decisions));

    // valid and code, read in the middle of each cycle
    int         high_cycles = 0;                  // cycles that valid has been high in a row
    int         since_valid = -1;                 // cycles since the last valid of this calibration
    logic [9:0] code_before = '0;
    logic [4:0] trim_found = '0;
    bit         trim_held = 1'b0;
    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
            high_cycles = 0; since_valid = -1; trim_held = 1'b0;
        end else begin
            if (since_valid >= 0) since_valid = since_valid + 1;
            if (valid === 1'b1) begin
                high_cycles = high_cycles + 1;
                check(high_cycles == 1, "valid high for more than one cycle");
                check(cal_done === 1'b1, "valid before cal_done");
                if (since_valid >= 0)
                    check(since_valid == CONVERSION, $sformatf("valid %0d cycles after the one before, not %0d",
                                                               since_valid, CONVERSION));
                since_valid = 0;
            end else begin
                high_cycles = 0;
                check(code === code_before, $sformatf("code moved from %0d to %0d without valid", code_before,
                                                      code));
            end
            check(cal === !cal_done, $sformatf("cal %b with cal_done %b", cal, cal_done));
            if (cal_done === 1'b1) begin
                if (trim_held) check(trim === trim_found, $sformatf("trim moved from %b to %b after calibration",
                                                                  trim_found, trim));
                trim_found = trim; trim_held = 1'b1;
            end
        end
        code_before = code;
    end

    // code moves only at a rising edge, or as rst_n falls
    always @(code) if (rst_n === 1'b1) check(clk === 1'b1, "code moved away from a rising edge");

    always @(posedge valid) begin : valid_width
        real rise;
        rise = $realtime;
        @(negedge valid);
        if (rst_n === 1'b1)
            check($realtime - rise > PERIOD - 0.01 && $realtime - rise < PERIOD + 0.01,
                  $sformatf("valid high for %.1f ns, not one cycle", $realtime - rise));
    end

    // steps of the sequence
    task automatic assert_reset();
        @(posedge clk);
        #(RELEASE) rst_n = 1'b0;
        #1 check_reset_state("1 ns after rst_n fell");
    endtask

    task automatic release_reset(input real new_offset, output int found);
        int cal_cycles;
        offset = new_offset;
        @(posedge clk);
        #(RELEASE) rst_n = 1'b1;
        cal_cycles = 0;
        while (cal_done !== 1'b1 && cal_cycles < 4 * CAL_LIMIT) begin
            @(posedge clk);
            #1 cal_cycles = cal_cycles + 1;
        end
        check(cal_done === 1'b1 && cal_cycles <= CAL_LIMIT,
              $sformatf("cal_done %0d cycles after reset release, limit %0d", cal_cycles, CAL_LIMIT));
        found = trim;
        check(found == nearest_trim(new_offset),
              $sformatf("offset %+.2f mV: trim %0d, nearest %0d", new_offset * 1e3, found, nearest_trim(new_offset)));
        $display("# offset %+.2f mV: cal_done after %0d cycles, trim %0d, %+.2f mV left", new_offset * 1e3,
                 cal_cycles, found, residual(new_offset, found) * 1e3);
    endtask

    // Called just after cal_done or valid rises: the next conversion samples five cycles later.
    task automatic convert(input real v, input real left);
        int waited;
        vin = v;
        waited = 0;
        do begin
            @(posedge clk);
            #1 waited = waited + 1;
        end while (valid !== 1'b1 && waited < 2 * CONVERSION);
        check(valid === 1'b1 && code == expected_code(v, left),
              $sformatf("input %.6f V: code %0d, expected %0d", v, code, expected_code(v, left)));
    endtask

    // inputs in LSB above the residual
    real positions[] = '{0.5, 1023.5, 1022.98, 1023.02, 0.98, 1.02, 40.5, 341.5, 511.5, 511.98, 512.02, 512.5, 682.5,
                         1022.5};
    real offset_cases[] = '{0.05e-3, -0.05e-3, 0.3e-3, -0.3e-3, 1.2e-3, -1.2e-3, 5.0e-3, -5.0e-3, 9.9e-3, -9.9e-3,
                            20.5e-3, -20.5e-3, 21.5e-3, -21.5e-3, 30.0e-3, -30.0e-3, 100.0e-3, -100.0e-3};
    real left;
    int  k;
    int  found;

    initial begin
        // power-up: rst_n low from the start, four cycles
        repeat (4) @(posedge clk);
        release_reset(0.3e-3, found);
        left = residual(offset, nearest_trim(offset));

        // codes: both ends, bin centres and both sides of code edges, with every bit set and cleared
        convert(0.0, left);
        convert(REFERENCE, left);
        foreach (positions[n]) convert(positions[n] * LSB + left, left);
        convert(0.1, left);
        convert(1.25, left);
        convert(2.4, left);

        // trim search, rounding to the nearest threshold: small offsets, both sides of half a step, near the
        // range's ends and beyond them, each followed by conversions on both sides of the edge of code 600
        foreach (offset_cases[n]) begin
            assert_reset();
            release_reset(offset_cases[n], found);
            left = residual(offset_cases[n], nearest_trim(offset_cases[n]));
            convert(600.0 * LSB + left - 0.05 * LSB, left);
            convert(600.0 * LSB + left + 0.05 * LSB, left);
        end

        // reset in the middle of a conversion, then a fresh calibration with another offset
        assert_reset();
        release_reset(-5.0e-3, found);
        left = residual(offset, nearest_trim(offset));
        convert(1.0, left);
        vin = 2.0;
        repeat (8) @(posedge clk);
        #(RELEASE) rst_n = 1'b0;
        #1 check_reset_state("1 ns after rst_n fell in a conversion");
        release_reset(7.7e-3, found);
        left = residual(offset, nearest_trim(offset));
        convert(0.7, left);
        convert(1.8, left);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
