//------------------------------------------------------------------------------
// seq_tb.sv  Self-checking testbench of the wake-up sequencer
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_tb;

    // Phase timing at 2.5 MS/s
    localparam real     PERIOD   = 400.0;
    localparam real     PH1_HIGH = PERIOD / 2 - 5.0;
    localparam real     SETTLE   = 10.0;
    localparam real     STEP     = 5.0;
    localparam int      WAKE     = 8;
    localparam int      SYNC     = 2;

    typedef enum {RUN, STOP_LOW, STOP_HIGH} clock_mode_t;

    logic        PH1;
    logic        PD;
    wire         PD_SYNC;
    wire         OTARST;
    wire         READY;
    clock_mode_t clock_mode  = STOP_LOW;

    int          failures    = 0;
    int          checks      = 0;
    int          edges       = 0;
    int          gated_edges = 0;
    realtime     last_event  = 0.0;

    vs_seq dut (
        .PH1     (PH1),
        .PD      (PD),
        .PD_SYNC (PD_SYNC),
        .OTARST  (OTARST),
        .READY   (READY)
    );

    //--------------------------------------------------------------------------
    // Phase generator
    //--------------------------------------------------------------------------
    // PH1 stops at the level that the mode names. A new mode takes effect
    // at the next period boundary.
    initial begin
        PH1 = 1'b0;
        forever begin
            case (clock_mode)
                RUN: begin
                    PH1 = 1'b1;
                    #(PH1_HIGH);
                    PH1 = 1'b0;
                    #(PERIOD - PH1_HIGH);
                end
                STOP_LOW: begin
                    PH1 = 1'b0;
                    #(PERIOD);
                end
                STOP_HIGH: begin
                    PH1 = 1'b1;
                    #(PERIOD);
                end
                default: #(PERIOD);
            endcase
        end
    end

    //--------------------------------------------------------------------------
    // Reference model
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

    always @(posedge dut.count_gate.GCLK) begin
        if (dut.count_gate.GCLK === 1'b1)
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
    // Stimulus
    //--------------------------------------------------------------------------
    task automatic wait_edges(input int n);
        repeat (n) @(posedge PH1);
    endtask

    task automatic expect_ready_at_eighth(input string name);
        int failures_before;
        failures_before = failures;
        wait_edges(WAKE - 1);
        #(SETTLE);
        if (READY !== 1'b0 || PD_SYNC !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %s: READY=%b PD_SYNC=%b after the seventh edge", name, READY, PD_SYNC);
        end
        wait_edges(1);
        #(SETTLE);
        if (READY !== 1'b1 || OTARST !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %s: READY=%b OTARST=%b after the eighth edge", name, READY, OTARST);
        end
        $display("case %-34s %s", name, failures == failures_before ? "pass" : "FAIL");
    endtask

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
        expect_ready_at_eighth("power-up, PD falls before phases");
        wait_edges(4);

        // Normal wake-up, release in the low phase
        #(PERIOD / 2 + 20.0);
        PD = 1'b1;
        wait_edges(5);
        #(PERIOD / 2 + 60.0);
        PD = 1'b0;
        expect_ready_at_eighth("wake-up, release with PH1 low");
        wait_edges(3);

        // Normal wake-up, release in the high phase
        #(PH1_HIGH / 2);
        PD = 1'b1;
        wait_edges(3);
        #(PH1_HIGH / 2);
        PD = 1'b0;
        expect_ready_at_eighth("wake-up, release with PH1 high");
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
        expect_ready_at_eighth("PD falls after one edge");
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
        expect_ready_at_eighth("phases stopped low, PD raised");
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
        expect_ready_at_eighth("phases stopped high, PD raised");
        wait_edges(2);

        // 200 ns PD pulse between PH1 edges
        #(100.0);
        PD = 1'b1;
        #(200.0);
        PD = 1'b0;
        expect_ready_at_eighth("200 ns PD pulse between edges");
        wait_edges(2);

        // 5 ns PD pulse with PH1 low
        #(PH1_HIGH + 50.0);
        PD = 1'b1;
        #(5.0);
        PD = 1'b0;
        expect_ready_at_eighth("5 ns PD pulse with PH1 low");
        wait_edges(2);

        // PD pulse across a PH1 edge
        #(PERIOD - 50.0);
        PD = 1'b1;
        #(100.0);
        PD = 1'b0;
        expect_ready_at_eighth("PD pulse across an edge");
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
        expect_ready_at_eighth("PD raised during the count");
        wait_edges(3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
