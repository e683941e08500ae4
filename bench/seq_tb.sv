//------------------------------------------------------------------------------
// seq_tb.sv  Self-checking wake-up testbench around the stage model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;

    // Phase timing at 2.5 MS/s
    localparam real     PERIOD     = 400.0;
    localparam real     NONOVERLAP = 5.0;
    localparam real     PH1_HIGH   = PERIOD / 2 - NONOVERLAP;
    localparam real     PH2_HIGH   = PERIOD - PH1_HIGH - 2 * NONOVERLAP;
    localparam real     SETTLE     = 10.0;
    localparam real     STEP       = 5.0;
    localparam int      WAKE       = 8;
    localparam int      SYNC       = 2;

    // References and residue read-out
    localparam real     VREFP      = 1.2;
    localparam real     VREFN      = 0.6;
    localparam real     VCM        = 0.9;
    localparam real     VICM       = 0.9;
    localparam real     READ_AHEAD = 1.0;
    localparam real     TOLERANCE  = 0.6e-3;

    typedef enum {RUN, STOP_LOW, STOP_HIGH} clock_mode_t;

    logic        PH1         = 1'b0;
    logic        PH1E        = 1'b0;
    logic        PH2         = 1'b0;
    logic        PD;
    real         vinp        = VICM;
    real         vinn        = VICM;
    real         vrefp       = VREFP;
    real         vrefn       = VREFN;
    real         vcm         = VCM;
    real         ibias       = 10.0e-6;
    real         vdd         = 1.8;
    real         vss         = 0.0;
    real         resp;
    real         resn;
    wire         C0, C1, C2, C3, C4, C5;
    wire         READY;
    clock_mode_t clock_mode  = STOP_LOW;

    int          failures    = 0;
    int          checks      = 0;
    int          edges       = 0;
    int          gated_edges = 0;
    realtime     last_event  = 0.0;
    real         vin_sampled = 0.0;
    real         worst_error = 0.0;

    vs_stage_model dut (
        .VINP  (vinp),  .VINN  (vinn),  .VREFP (vrefp), .VREFN (vrefn),
        .VCM   (vcm),   .IBIAS (ibias), .PD    (PD),    .PH1   (PH1),
        .PH1E  (PH1E),  .PH2   (PH2),   .RESP  (resp),  .RESN  (resn),
        .C0    (C0),    .C1    (C1),    .C2    (C2),    .C3    (C3),
        .C4    (C4),    .C5    (C5),    .READY (READY), .VDD   (vdd),
        .VSS   (vss)
    );

    // Sequencer nets inside the model
    wire PD_SYNC = dut.sequencer.PD_SYNC;
    wire OTARST  = dut.sequencer.OTARST;

    //--------------------------------------------------------------------------
    // Phase generator
    //--------------------------------------------------------------------------
    // The phases stop at the level that the mode names, with PH1E beside PH1
    // and PH2 low. A new mode takes effect at the next period boundary.
    initial begin
        forever begin
            case (clock_mode)
                RUN: begin
                    PH1  = 1'b1;
                    PH1E = 1'b1;
                    #(PH1_HIGH - NONOVERLAP);
                    PH1E = 1'b0;
                    #(NONOVERLAP);
                    PH1  = 1'b0;
                    #(NONOVERLAP);
                    PH2  = 1'b1;
                    #(PH2_HIGH);
                    PH2  = 1'b0;
                    #(NONOVERLAP);
                end
                STOP_LOW: begin
                    PH1  = 1'b0;
                    PH1E = 1'b0;
                    PH2  = 1'b0;
                    #(PERIOD);
                end
                STOP_HIGH: begin
                    PH1  = 1'b1;
                    PH1E = 1'b1;
                    PH2  = 1'b0;
                    #(PERIOD);
                end
                default: #(PERIOD);
            endcase
        end
    end

    //--------------------------------------------------------------------------
    // Expected sequencer state
    //--------------------------------------------------------------------------
    // edges counts PH1 rising edges since PD fell, and gated_edges counts the
    // counter clock over the same span. The gate opens on edge SYNC + 1 and
    // closes after edge WAKE.
    always @(posedge PH1) begin
        last_event = $realtime;
        if (PD === 1'b0)
            edges = edges + 1;
    end

    always @(PD) begin
        last_event = $realtime;
        if (PD === 1'b0 && gated_edges != 0) begin
            failures = failures + 1;
            $display("FAIL %t: %0d counter clock edges in power-down", $realtime, gated_edges);
        end
        edges       = 0;
        gated_edges = 0;
    end

    always @(posedge dut.sequencer.count_gate.GCLK) begin
        if (dut.sequencer.count_gate.GCLK === 1'b1)
            gated_edges = gated_edges + 1;
    end

    function automatic logic expected_pd_sync();
        return PD !== 1'b0 || edges < SYNC;
    endfunction

    function automatic logic expected_ready();
        return PD === 1'b0 && edges >= WAKE;
    endfunction

    function automatic int expected_gated_edges();
        int n;
        n = (edges < WAKE ? edges : WAKE) - SYNC;
        return n < 0 ? 0 : n;
    endfunction

    //--------------------------------------------------------------------------
    // Checkers
    //--------------------------------------------------------------------------
    // Outputs are compared on a fixed grid, away from the settling window
    // after each PH1 edge or PD change. Any output change outside that
    // window is a failure in its own right. The grid is offset by a quarter
    // nanosecond so that no sample shares a time step with a stimulus edge.
    initial begin
        $timeformat(-9, 2, " ns", 0);
        #(SETTLE + 0.25);
        forever begin
            #(STEP);
            if ($realtime - last_event > SETTLE) begin
                checks = checks + 1;
                if (PD_SYNC !== expected_pd_sync() || READY !== expected_ready() ||
                    OTARST !== ~expected_ready() || gated_edges != expected_gated_edges()) begin
                    failures = failures + 1;
                    $display("FAIL %t: PD=%b edges=%0d PD_SYNC=%b READY=%b OTARST=%b counter clocks=%0d, expected %b %b %b %0d",
                             $realtime, PD, edges, PD_SYNC, READY, OTARST, gated_edges,
                             expected_pd_sync(), expected_ready(), ~expected_ready(),
                             expected_gated_edges());
                end
            end
        end
    end

    always @(PD_SYNC or READY or OTARST) begin
        if ($realtime > SETTLE && $realtime - last_event > SETTLE) begin
            failures = failures + 1;
            $display("FAIL %t: output change %0.1f ns after the last PH1 edge or PD change",
                     $realtime, $realtime - last_event);
        end
    end

    //--------------------------------------------------------------------------
    // Residue
    //--------------------------------------------------------------------------
    always @(negedge PH1E)
        vin_sampled = vinp - vinn;

    task automatic set_input(input real vin);
        vinp = VICM + vin / 2;
        vinn = VICM - vin / 2;
    endtask

    // Code of an ideal sub-ADC, thresholds at odd eighths of VREF
    function automatic int ideal_code(input real vin);
        int d;
        d = -3;
        for (int k = 0; k < 6; k++)
            if (vin > (2 * k - 5) * (VREFP - VREFN) / 8)
                d = d + 1;
        return d;
    endfunction

    // Residue and code 1 ns before the PH2 fall of the present period
    task automatic read_residue(output real residue, output int code, output logic known);
        @(posedge PH2);
        #(PH2_HIGH - READ_AHEAD);
        residue = resp - resn;
        known   = (^{C5, C4, C3, C2, C1, C0}) !== 1'bx;
        code    = C0 + C1 + C2 + C3 + C4 + C5 - 3;
    endtask

    // The OTA must still be held at VCM in the period of the seventh edge.
    task automatic check_residue_held(input string name);
        real  residue;
        int   code;
        logic known;
        read_residue(residue, code, known);
        checks = checks + 1;
        if (!($abs(residue) / 4 <= TOLERANCE)) begin
            failures = failures + 1;
            $display("FAIL %s: residue %.4f V with OTARST high", name, residue);
        end
    endtask

    // The sample taken in the PH1 of the eighth edge must give a residue
    // within TOLERANCE at the input, with the code of the input.
    task automatic check_first_residue(input string name, input real vin);
        real  residue;
        real  expected;
        real  error;
        int   code;
        logic known;
        read_residue(residue, code, known);
        expected = 4 * vin_sampled - code * (VREFP - VREFN);
        error    = $abs(residue - expected) / 4;
        checks   = checks + 1;
        if (!known || code != ideal_code(vin) || !(error <= TOLERANCE) ||
            !($abs(vin_sampled - vin) < 1.0e-9)) begin
            failures = failures + 1;
            $display("FAIL %s: first residue %.4f V, code %0d, sampled input %.4f V; expected code %0d, input %.4f V, error %.4f mV within %.1f mV",
                     name, residue, code, vin_sampled, ideal_code(vin), vin, 1.0e3 * error,
                     1.0e3 * TOLERANCE);
        end
        if (!(error <= worst_error))
            worst_error = error;
    endtask

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    task automatic wait_edges(input int n);
        repeat (n) @(posedge PH1);
    endtask

    task automatic expect_ready_at_eighth(input string name, input real vin);
        int failures_before;
        failures_before = failures;
        set_input(vin);
        wait_edges(WAKE - 1);
        #(SETTLE);
        if (READY !== 1'b0 || PD_SYNC !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %s: READY=%b PD_SYNC=%b after the seventh edge", name, READY, PD_SYNC);
        end
        check_residue_held(name);
        wait_edges(1);
        #(SETTLE);
        if (READY !== 1'b1 || OTARST !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %s: READY=%b OTARST=%b after the eighth edge", name, READY, OTARST);
        end
        check_first_residue(name, vin);
        $display("case %-34s %s", name, failures == failures_before ? "pass" : "FAIL");
    endtask

    // Each case takes its own input, at least 25 mV from every threshold, so
    // that a stale sample or a residue held at VCM fails.
    initial begin
        // Power-up with PD high and no phases
        // The supply ramp leaves every flop unknown, and PD falls before
        // the phases start.
        PD = 1'bx;
        #1;
        PD = 1'b1;
        #(2 * PERIOD);
        PD = 1'b0;
        #(3 * PERIOD + 37.0);
        clock_mode = RUN;
        expect_ready_at_eighth("power-up, PD falls before phases", 0.35);
        wait_edges(4);

        // Normal wake-up, release in the low phase
        #(PERIOD / 2 + 20.0);
        PD = 1'b1;
        wait_edges(5);
        #(PERIOD / 2 + 60.0);
        PD = 1'b0;
        expect_ready_at_eighth("wake-up, release with PH1 low", -0.50);
        wait_edges(3);

        // Normal wake-up, release in the high phase
        #(PH1_HIGH / 2);
        PD = 1'b1;
        wait_edges(3);
        #(PH1_HIGH / 2);
        PD = 1'b0;
        expect_ready_at_eighth("wake-up, release with PH1 high", 0.12);
        wait_edges(3);

        // PD falls one edge after the phases start
        // Phases start with PD high, so the first edge is not counted.
        #(PERIOD / 2);
        clock_mode = STOP_LOW;
        PD = 1'b1;
        #(4 * PERIOD);
        clock_mode = RUN;
        wait_edges(1);
        #(PERIOD / 2);
        PD = 1'b0;
        expect_ready_at_eighth("PD falls after one edge", -0.27);
        wait_edges(2);

        // Phases stopped low, then PD raised
        #(PERIOD / 2);
        clock_mode = STOP_LOW;
        #(2 * PERIOD + 13.0);
        PD = 1'b1;
        #(5 * PERIOD);
        PD = 1'b0;
        #(PERIOD);
        clock_mode = RUN;
        expect_ready_at_eighth("phases stopped low, PD raised", 0.55);
        wait_edges(2);

        // Phases stopped high, then PD raised
        #(PH1_HIGH / 2);
        clock_mode = STOP_HIGH;
        #(2 * PERIOD + 13.0);
        PD = 1'b1;
        #(3 * PERIOD);
        PD = 1'b0;
        #(PERIOD);
        clock_mode = RUN;
        expect_ready_at_eighth("phases stopped high, PD raised", -0.05);
        wait_edges(2);

        // 200 ns PD pulse between PH1 edges
        #(100.0);
        PD = 1'b1;
        #(200.0);
        PD = 1'b0;
        expect_ready_at_eighth("200 ns PD pulse between edges", 0.20);
        wait_edges(2);

        // 5 ns PD pulse with PH1 low
        #(PH1_HIGH + 50.0);
        PD = 1'b1;
        #(5.0);
        PD = 1'b0;
        expect_ready_at_eighth("5 ns PD pulse with PH1 low", -0.19);
        wait_edges(2);

        // PD pulse across a PH1 edge
        #(PERIOD - 50.0);
        PD = 1'b1;
        #(100.0);
        PD = 1'b0;
        expect_ready_at_eighth("PD pulse across an edge", 0.42);
        wait_edges(2);

        // PD raised in the middle of the count
        #(PERIOD / 2);
        PD = 1'b1;
        #(PERIOD);
        PD = 1'b0;
        wait_edges(5);
        #(PERIOD / 2);
        PD = 1'b1;
        #(PERIOD / 4);
        PD = 1'b0;
        expect_ready_at_eighth("PD raised during the count", -0.58);
        wait_edges(3);

        $display("worst first-residue error %.4f mV at the input", 1.0e3 * worst_error);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
