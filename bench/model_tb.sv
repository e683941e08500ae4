//------------------------------------------------------------------------------
// model_tb.sv  Staircase and sine runs of the stage model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_tb;

    // Stimulus and outputs
    // RECORDS gets one line a conversion once READY is high. TABLE, if named,
    // gets a waveform table in the stage bench's columns.
    parameter string MODE     = "STAIRCASE";
    parameter string RECORDS  = "records.txt";
    parameter string TABLE    = "";
    parameter real   VREFP_V  = 1.2;
    parameter real   VREFN_V  = 0.6;
    parameter real   FS_MHZ   = 2.5;
    parameter int    NWAKE    = 8;
    parameter int    LEVELS   = 16;
    parameter real   V_LOW    = -0.6;
    parameter real   V_HIGH   = 0.6;
    parameter int    SAMPLES  = 1024;
    parameter int    CYCLES   = 251;
    parameter real   AMPLITUDE = 0.59;

    localparam real PERIOD = 1.0e3 / FS_MHZ;
    localparam real T0     = 2.0;
    localparam real TEDGE  = 0.5;
    localparam real TNOV   = 5.0;
    localparam real VICM   = 0.9;
    localparam real VDD    = 1.8;
    localparam real STEP   = 0.5;
    localparam real PI     = 3.14159265358979;

    real  vinp;
    real  vinn;
    real  vrefp = VREFP_V;
    real  vrefn = VREFN_V;
    real  vcm   = 0.9;
    real  ibias = 10.0e-6;
    real  vdd   = VDD;
    real  vss   = 0.0;
    logic pd    = 1'b1;
    logic ph1   = 1'b0;
    logic ph1e  = 1'b0;
    logic ph2   = 1'b0;
    real  resp;
    real  resn;
    logic c0, c1, c2, c3, c4, c5;
    logic ready;

    vs_stage_model #(
`ifdef MODEL_PARAMS
        `include `MODEL_PARAMS
`endif
    ) dut (
        .VINP  (vinp),  .VINN  (vinn),  .VREFP (vrefp), .VREFN (vrefn),
        .VCM   (vcm),   .IBIAS (ibias), .PD    (pd),    .PH1   (ph1),
        .PH1E  (ph1e),  .PH2   (ph2),   .RESP  (resp),  .RESN  (resn),
        .C0    (c0),    .C1    (c1),    .C2    (c2),    .C3    (c3),
        .C4    (c4),    .C5    (c5),    .READY (ready), .VDD   (vdd),
        .VSS   (vss)
    );

    //--------------------------------------------------------------------------
    // Phases and power-down
    //--------------------------------------------------------------------------
    // Edges are placed where the bench's kit inverters cross half supply,
    // half an edge after each source starts to move.
    initial begin
        #(T0 + TEDGE / 2);
        forever begin
            ph1 = 1'b1;
            ph1e = 1'b1;
            #(PERIOD / 2 - 2 * TNOV);
            ph1e = 1'b0;
            #(TNOV);
            ph1 = 1'b0;
            #(TNOV);
            ph2 = 1'b1;
            #(PERIOD / 2 - TNOV);
            ph2 = 1'b0;
            #(TNOV);
        end
    end

    initial begin
        #(T0 + 2.0 + TEDGE / 2);
        pd = 1'b0;
    end

    //--------------------------------------------------------------------------
    // Input
    //--------------------------------------------------------------------------
    function automatic real level(input int j);
        return V_LOW + (V_HIGH - V_LOW) * j / (LEVELS - 1);
    endfunction

    // Level j starts at T0 + (NWAKE + j - 0.25) * PERIOD with a TEDGE ramp
    function automatic real staircase(input real t);
        int  j;
        real t_step;
        j = $floor((t - T0) / PERIOD - NWAKE + 0.25);
        if (j < 1)
            return level(0);
        if (j > LEVELS - 1)
            return level(LEVELS - 1);
        t_step = T0 + (NWAKE + j - 0.25) * PERIOD;
        if (t - t_step >= TEDGE)
            return level(j);
        return level(j - 1) + (level(j) - level(j - 1)) * (t - t_step) / TEDGE;
    endfunction

    function automatic real sine(input real t);
        return AMPLITUDE * $sin(2.0 * PI * CYCLES / SAMPLES * t / PERIOD);
    endfunction

    function automatic real input_at(input real t);
        return MODE == "SINE" ? sine(t) : staircase(t);
    endfunction

    // Updates every STEP ns in the 25 ns before each PH1E fall and whenever a
    // waveform table is written, every 20 STEP otherwise. Both tracks settle
    // in a few ns, so only the last updates before the sampling edge count,
    // and they take the input as linear between updates, which the
    // staircase's edges fall on exactly.
    function automatic bit near_sampling(input real t);
        real phase;
        phase = t - T0 - TEDGE / 2 - PERIOD * $floor((t - T0 - TEDGE / 2) / PERIOD);
        return phase > PERIOD / 2 - 2 * TNOV - 25.0 && phase <= PERIOD / 2 - 2 * TNOV;
    endfunction

    initial begin
        forever begin
            vinp = VICM + input_at($realtime) / 2;
            vinn = VICM - input_at($realtime) / 2;
            if (TABLE != "" || near_sampling($realtime))
                #(STEP);
            else
                #(20 * STEP);
        end
    end

    //--------------------------------------------------------------------------
    // Records
    //--------------------------------------------------------------------------
    int  records_file;
    int  table_file;
    int  conversions = 0;
    real t_sample;
    real v_sample;
    real t_stop;

    function automatic real level_of(input logic bit_value);
        return bit_value ? VDD : 0.0;
    endfunction

    initial begin
        records_file = $fopen(RECORDS, "w");
        table_file = TABLE == "" ? 0 : $fopen(TABLE, "w");
        if (records_file == 0 || (TABLE != "" && table_file == 0)) begin
            $display("error: cannot open the output files");
            $finish;
        end
        $fdisplay(records_file, "sample time vin code res vref");
        if (table_file != 0)
            $fdisplay(table_file, "time vin res cm vref c0 c1 c2 c3 c4 c5 ph1e ph2 ready vdd");
        t_stop = T0 + (NWAKE + (MODE == "SINE" ? SAMPLES : LEVELS) + 1) * PERIOD;
        #(t_stop);
        $display("error: the run ended with %0d conversions", conversions);
        $fclose(records_file);
        $finish;
    end

    // Waveform table
    initial begin
        #(0.1);
        while (table_file != 0) begin
            $fdisplay(table_file, "%.4e %.7e %.7e %.7e %.7e %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f",
                      $realtime * 1.0e-9, vinp - vinn, resp - resn,
                      (resp + resn) / 2 - vcm, vrefp - vrefn,
                      level_of(c0), level_of(c1), level_of(c2), level_of(c3),
                      level_of(c4), level_of(c5), level_of(ph1e), level_of(ph2),
                      level_of(ready), vdd);
            #(STEP);
        end
    end

    // Conversion records, read 1 ns before each PH2 fall as the stage
    // bench does
    always @(negedge ph1e) begin
        t_sample = $realtime;
        v_sample = vinp - vinn;
    end

    always @(posedge ph2) begin
        if (ready) begin
            #(PERIOD / 2 - TNOV - 1.0);
            $fdisplay(records_file, "%0d %.4e %.7e %0d %.7e %.7e", conversions, t_sample * 1.0e-9, v_sample,
                      int'(c0) + int'(c1) + int'(c2) + int'(c3) + int'(c4) + int'(c5) - 3,
                      resp - resn, vrefp - vrefn);
            conversions = conversions + 1;
            if (conversions == (MODE == "SINE" ? SAMPLES : LEVELS)) begin
                $fclose(records_file);
                if (table_file != 0)
                    $fclose(table_file);
                $finish;
            end
        end
    end

endmodule
