//------------------------------------------------------------------------------
// vs_stage_model.sv  Real-number model of the first pipeline stage
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module vs_stage_model #(
    // Capacitor array, one side
    parameter real CS_FF         = 1200.0,
    parameter real CF_FF         = 300.0,
    parameter real CD_FF         = 300.0,
    parameter real CP_FF         = 380.0,

    // DAC error of each code at the output, beyond the charge equation
    parameter real DAC_ERR_M3_MV = 0.0,
    parameter real DAC_ERR_M2_MV = 0.0,
    parameter real DAC_ERR_M1_MV = 0.0,
    parameter real DAC_ERR_0_MV  = 0.0,
    parameter real DAC_ERR_P1_MV = 0.0,
    parameter real DAC_ERR_P2_MV = 0.0,
    parameter real DAC_ERR_P3_MV = 0.0,

    // OTA in the amplify phase
    parameter real GAIN_ZERO_DB  = 79.0,
    parameter real GAIN_SWING_DB = 77.0,
    parameter real GBW_MHZ       = 70.0,
    parameter real SLEW_V_US     = 100.0,

    // Sampling: the MDAC's tracking time constant of each side at its pin,
    // at 0.6, 0.75, 0.9, 1.05 and 1.2 V
    parameter real TAU_P0_NS     = 0.5,
    parameter real TAU_P1_NS     = 0.5,
    parameter real TAU_P2_NS     = 0.5,
    parameter real TAU_P3_NS     = 0.5,
    parameter real TAU_P4_NS     = 0.5,
    parameter real TAU_N0_NS     = 0.5,
    parameter real TAU_N1_NS     = 0.5,
    parameter real TAU_N2_NS     = 0.5,
    parameter real TAU_N3_NS     = 0.5,
    parameter real TAU_N4_NS     = 0.5,
    parameter real TAU_COMP_NS   = 0.5,
    parameter real NOISE_UV      = 0.0,
    parameter int  SEED          = 1,

    // Comparator thresholds at the pins and offsets on top of them
    parameter real TH0_MV        = -375.0,
    parameter real TH1_MV        = -225.0,
    parameter real TH2_MV        = -75.0,
    parameter real TH3_MV        = 75.0,
    parameter real TH4_MV        = 225.0,
    parameter real TH5_MV        = 375.0,
    parameter real OS0_MV        = 0.0,
    parameter real OS1_MV        = 0.0,
    parameter real OS2_MV        = 0.0,
    parameter real OS3_MV        = 0.0,
    parameter real OS4_MV        = 0.0,
    parameter real OS5_MV        = 0.0,
    parameter real T_CODE_NS     = 2.0
) (
    input  real  VINP,
    input  real  VINN,
    input  real  VREFP,
    input  real  VREFN,
    input  real  VCM,
    input  real  IBIAS,
    input  logic PD,
    input  logic PH1,
    input  logic PH1E,
    input  logic PH2,
    output real  RESP,
    output real  RESN,
    output logic C0,
    output logic C1,
    output logic C2,
    output logic C3,
    output logic C4,
    output logic C5,
    output logic READY,
    input  real  VDD,
    input  real  VSS
);

    // Output swing at which GAIN_SWING_DB holds
    localparam real V_SWING = 0.6;

    // Reset of the OTA outputs to VCM
    localparam real TAU_RESET_NS = 1.0;

    //--------------------------------------------------------------------------
    // Wake-up sequencer and phase gating
    //--------------------------------------------------------------------------
    wire pd_sync;
    wire otarst;

    vs_seq sequencer (
        .PH1     (PH1),
        .PD      (PD),
        .PD_SYNC (pd_sync),
        .OTARST  (otarst),
        .READY   (READY)
    );

    wire p1  = PH1 & ~pd_sync;
    wire p1e = PH1E | pd_sync;
    wire p2  = PH2 & ~pd_sync;
    wire rst = otarst | ~p2;

    //--------------------------------------------------------------------------
    // Loop constants
    //--------------------------------------------------------------------------
    // beta is the feedback factor of the amplify phase, and the loop settles
    // with the time constant of its crossover at beta times GBW.
    real beta;
    real tau_loop_ns;
    real inv_gain_zero;
    real inv_gain_swing;

    initial begin
        beta           = CF_FF / (CS_FF + CP_FF);
        tau_loop_ns    = 1.0e3 / (2.0 * 3.14159265358979 * beta * GBW_MHZ);
        inv_gain_zero  = 10.0 ** (-GAIN_ZERO_DB / 20.0);
        inv_gain_swing = 10.0 ** (-GAIN_SWING_DB / 20.0);
    end

    //--------------------------------------------------------------------------
    // Input tracking
    //--------------------------------------------------------------------------
    // Each MDAC side follows its own pin as a first-order lag whose time
    // constant depends on the pin voltage, as the resistance of the input
    // switches does:
    //   dvp/dt = (VINP - vp) / tau_p(VINP),   dvn/dt = (VINN - vn) / tau_n(VINN)
    // and the MDAC holds vp - vn. The sub-ADC follows the difference with one
    // time constant. The input is taken as linear between its updates, which
    // is exact for a PWL source, and each span takes tau at its mid-point.
    localparam real V_TAU_LOW  = 0.6;
    localparam real V_TAU_STEP = 0.15;

    real tau_p [5];
    real tau_n [5];

    initial begin
        tau_p[0] = TAU_P0_NS;
        tau_p[1] = TAU_P1_NS;
        tau_p[2] = TAU_P2_NS;
        tau_p[3] = TAU_P3_NS;
        tau_p[4] = TAU_P4_NS;
        tau_n[0] = TAU_N0_NS;
        tau_n[1] = TAU_N1_NS;
        tau_n[2] = TAU_N2_NS;
        tau_n[3] = TAU_N3_NS;
        tau_n[4] = TAU_N4_NS;
    end

    // Linear between the levels, held at the end values outside them
    function automatic real tau_at(input real v, input bit side_n);
        real x;
        int  k;
        real low;
        real high;
        x = (v - V_TAU_LOW) / V_TAU_STEP;
        if (x < 0.0)
            x = 0.0;
        if (x > 4.0)
            x = 4.0;
        k = $floor(x);
        if (k > 3)
            k = 3;
        low  = side_n ? tau_n[k] : tau_p[k];
        high = side_n ? tau_n[k + 1] : tau_p[k + 1];
        return low + (high - low) * (x - k);
    endfunction

    real vin;
    real vinp_last  = 0.0;
    real vinn_last  = 0.0;
    real vin_last   = 0.0;
    real t_last     = 0.0;
    real track_p    = 0.0;
    real track_n    = 0.0;
    real mdac_track = 0.0;
    real comp_track = 0.0;
    bit  mdac_on    = 1'b0;
    bit  comp_on    = 1'b0;

    function automatic real lag(input real v_old, input real u_old, input real u_new,
                                input real dt, input real tau);
        real slope;
        if (dt <= 0.0)
            return v_old;
        slope = (u_new - u_old) / dt;
        return u_new - slope * tau + (v_old - u_old + slope * tau) * $exp(-dt / tau);
    endfunction

    // Each call brings both tracks up to the present time with the switch
    // states of the span just ended, then takes the new states.
    task automatic advance_tracks();
        real now;
        now = $realtime;
        vin = VINP - VINN;
        if (mdac_on) begin
            track_p = lag(track_p, vinp_last, VINP, now - t_last, tau_at(0.5 * (vinp_last + VINP), 1'b0));
            track_n = lag(track_n, vinn_last, VINN, now - t_last, tau_at(0.5 * (vinn_last + VINN), 1'b1));
            mdac_track = track_p - track_n;
        end
        if (comp_on)
            comp_track = lag(comp_track, vin_last, vin, now - t_last, TAU_COMP_NS);
        vinp_last = VINP;
        vinn_last = VINN;
        vin_last  = vin;
        t_last    = now;
        mdac_on  = p1;
        comp_on  = p1e & ~pd_sync;
    endtask

    always @(VINP or VINN or p1 or p1e or pd_sync)
        advance_tracks();

    //--------------------------------------------------------------------------
    // Sampling at the P1E fall
    //--------------------------------------------------------------------------
    // The noise of the stage enters as one input-referred term.
    real vs      = 0.0;
    real vs_comp = 0.0;
    int  seed    = SEED;

    function real uniform();
        return (($random(seed) & 32'h7fffffff) + 0.5) / 2147483648.0;
    endfunction

    function real gaussian();
        real u1;
        real u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    endfunction

    always @(negedge p1e) begin
        advance_tracks();
        vs      = mdac_track;
        vs_comp = comp_track;
        if (NOISE_UV > 0.0)
            vs = vs + 1.0e-6 * NOISE_UV * gaussian();
    end

    //--------------------------------------------------------------------------
    // Comparators
    //--------------------------------------------------------------------------
    // The strobe rises with the P1 fall and the latch holds the code until
    // the next decision. The comparators are held in reset in power-down.
    real threshold [6];
    logic [5:0] code = 6'b0;

    initial begin
        threshold[0] = 1.0e-3 * (TH0_MV + OS0_MV);
        threshold[1] = 1.0e-3 * (TH1_MV + OS1_MV);
        threshold[2] = 1.0e-3 * (TH2_MV + OS2_MV);
        threshold[3] = 1.0e-3 * (TH3_MV + OS3_MV);
        threshold[4] = 1.0e-3 * (TH4_MV + OS4_MV);
        threshold[5] = 1.0e-3 * (TH5_MV + OS5_MV);
    end

    always @(negedge p1) begin
        logic [5:0] decision;
        for (int k = 0; k < 6; k++)
            decision[k] = vs_comp > threshold[k];
        #(T_CODE_NS);
        if (!pd_sync)
            code = decision;
    end

    always @(posedge pd_sync)
        code = 6'b0;

    assign {C5, C4, C3, C2, C1, C0} = code;

    //--------------------------------------------------------------------------
    // DAC and amplify phase
    //--------------------------------------------------------------------------
    // Charge on the summing nodes, with the OTA input at -vout/gain:
    //   vout = (CS*vs - CD*D*vref + CF*err(D)) / (CF + (CS + CP)/gain)
    // The gain falls with the output swing, as 1/gain grows with vout^2.
    real dac_error [7];

    initial begin
        dac_error[0] = 1.0e-3 * DAC_ERR_M3_MV;
        dac_error[1] = 1.0e-3 * DAC_ERR_M2_MV;
        dac_error[2] = 1.0e-3 * DAC_ERR_M1_MV;
        dac_error[3] = 1.0e-3 * DAC_ERR_0_MV;
        dac_error[4] = 1.0e-3 * DAC_ERR_P1_MV;
        dac_error[5] = 1.0e-3 * DAC_ERR_P2_MV;
        dac_error[6] = 1.0e-3 * DAC_ERR_P3_MV;
    end

    function automatic real settled_output(input real sampled, input int d, input real vref);
        real numerator;
        real inv_gain;
        real v;
        numerator = (CS_FF * sampled - CD_FF * d * vref) / CF_FF + dac_error[d + 3];
        v = numerator;
        repeat (4) begin
            inv_gain = inv_gain_zero + (inv_gain_swing - inv_gain_zero) * (v / V_SWING) ** 2;
            v = numerator / (1.0 + inv_gain / beta);
        end
        return v;
    endfunction

    function automatic int dac_code(input logic [5:0] bits);
        int ones;
        ones = 0;
        for (int k = 0; k < 6; k++)
            ones += bits[k];
        return ones - 3;
    endfunction

    // Slewing at SLEW_V_US until the error falls to slew times tau, then a
    // single-pole approach.
    function automatic real amplify(input real v_start, input real v_final, input real t_ns);
        real error;
        real slew;
        real t_slew;
        error = v_final - v_start;
        slew  = 1.0e-3 * SLEW_V_US;
        t_slew = ($abs(error) - slew * tau_loop_ns) / slew;
        if (t_slew <= 0.0)
            return v_final - error * $exp(-t_ns / tau_loop_ns);
        if (t_ns < t_slew)
            return v_start + (error > 0.0 ? slew : -slew) * t_ns;
        return v_final - (error > 0.0 ? 1.0 : -1.0) * slew * tau_loop_ns
                         * $exp(-(t_ns - t_slew) / tau_loop_ns);
    endfunction

    real vout       = 0.0;
    real v_start    = 0.0;
    real v_final    = 0.0;
    real t_start    = 0.0;
    bit  amplifying = 1'b0;
    int  phase      = 0;

    // The output is updated once a nanosecond while it moves and once at each
    // edge of the reset. A new phase ends the loop of the one before.
    always @(negedge rst) begin : amplify_phase
        int id;
        phase      = phase + 1;
        id         = phase;
        amplifying = 1'b1;
        t_start    = $realtime;
        v_start    = vout;
        v_final    = settled_output(vs, dac_code(code), VREFP - VREFN);
        while (id == phase) begin
            vout = amplify(v_start, v_final, $realtime - t_start);
            #1.0;
        end
    end

    always @(posedge rst) begin : reset_phase
        int  id;
        real v_reset;
        phase = phase + 1;
        id    = phase;
        if (amplifying)
            vout = amplify(v_start, v_final, $realtime - t_start);
        amplifying = 1'b0;
        v_reset    = vout;
        t_start    = $realtime;
        while (id == phase && $abs(vout) > 1.0e-9) begin
            #1.0;
            if (id == phase)
                vout = v_reset * $exp(-($realtime - t_start) / TAU_RESET_NS);
        end
        if (id == phase)
            vout = 0.0;
    end

    assign RESP = VCM + 0.5 * vout;
    assign RESN = VCM - 0.5 * vout;

endmodule
