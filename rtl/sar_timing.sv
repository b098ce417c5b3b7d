package sar_timing;
    localparam real PERIOD_NS         = 250.0;
    localparam int  SYNC_CYCLES       = 2;
    localparam int  CAL_TRACK         = 40;
    // the calibration sample, one cycle to settle and five trim decisions follow the tracking
    localparam int  CAL_CYCLES        = CAL_TRACK + 6;
    localparam int  CONVERSION_CYCLES = 16;
    // smp falls at the rising edge that begins this cycle of a conversion; trk falls half a cycle later
    localparam int  SAMPLE_CYCLE      = 4;
    localparam int  FIRST_DECISION    = 5;
    localparam int  LAST_DECISION     = 14;
    // benches move rst_n this long after a rising edge of clk
    localparam real RELEASE_NS        = 60.0;
endpackage
