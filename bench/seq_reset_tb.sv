//------------------------------------------------------------------------------
// seq_reset_tb.sv  Reset test of the wake-up sequencer
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD   = 400.0;
    localparam real PH1_HIGH = PERIOD / 2 - 5.0;
    localparam real SETTLE   = 10.0;
    localparam int  COPIES   = 3;

    // Copy 0 powers up with PH1 stopped low, copy 1 with PH1 stopped high
    // and copy 2 with the phases running. Every flop starts unknown.
    logic               PD;
    logic [COPIES-1:0]  PH1;
    wire  [COPIES-1:0]  PD_SYNC;
    wire  [COPIES-1:0]  OTARST;
    wire  [COPIES-1:0]  READY;
    logic               phases_on = 1'b0;
    logic               running   = 1'b0;

    int                 samples         = 0;
    int                 unknown_outputs = 0;

    for (genvar i = 0; i < COPIES; i++) begin : copy
        vs_seq dut (
            .PH1     (PH1[i]),
            .PD      (PD),
            .PD_SYNC (PD_SYNC[i]),
            .OTARST  (OTARST[i]),
            .READY   (READY[i])
        );
    end

    // Phases
    initial begin
        PH1 = 3'b010;
        forever begin
            PH1 = phases_on ? 3'b111 : 3'b110;
            #(PH1_HIGH);
            PH1 = phases_on ? 3'b000 : 3'b010;
            #(PERIOD - PH1_HIGH);
        end
    end

    // Unknown output monitor
    // Sampling starts once PD has been high for the settling time and runs
    // to the end, a quarter nanosecond off the stimulus grid. A reduction
    // XOR is used because $isunknown gave a false hit on a known vector in
    // Icarus.
    initial begin
        $timeformat(-9, 2, " ns", 0);
        wait (running);
        #(SETTLE + 0.25);
        forever begin
            for (int i = 0; i < COPIES; i++) begin
                samples = samples + 1;
                if ((^{PD_SYNC[i], OTARST[i], READY[i]}) === 1'bx) begin
                    unknown_outputs = unknown_outputs + 1;
                    if (unknown_outputs <= 10)
                        $display("UNKNOWN %t copy %0d: PD_SYNC=%b OTARST=%b READY=%b",
                                 $realtime, i, PD_SYNC[i], OTARST[i], READY[i]);
                end
            end
            #1.0;
        end
    end

    // Power-up, release, wake-up and a power-down pulse
    initial begin
        PD = 1'bx;
        #1.0;
        PD = 1'b1;
        running = 1'b1;
        #(3 * PERIOD);
        PD = 1'b0;
        #(2 * PERIOD);
        phases_on = 1'b1;
        #(12 * PERIOD + 50.0);
        PD = 1'b1;
        #(200.0);
        PD = 1'b0;
        #(12 * PERIOD);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
