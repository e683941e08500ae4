#------------------------------------------------------------------------------
# model_blocks.tcl  Synthetic block figures and quantised sines
#------------------------------------------------------------------------------
# synthetic_blocks gives the figures of every block run for a known model:
# Cs 1200 fF with 80 fF of array parasitic, DAC units 0.2 % above the
# feedback unit, a feedback factor of 0.2, thresholds at a 0.594 V
# reference, and MDAC tracking time constants slowest at 0.9 V, unequal
# between the sides. Arguments are triples of block, figure and new value.
proc synthetic_blocks {args} {
    set blocks [dict create \
        array  [dict create ct_p_ff 1280.0 ct_n_ff 1280.0 cp_p_ff 80.0 cp_n_ff 80.0 ratio_error_pct 0.2] \
        loop   [dict create dc_gain_db 80.0 dc_gain_swing_db 75.0 gbw_mhz 70.0 beta 0.2] \
        track  [dict create tau_p600_ns 1.39 tau_p750_ns 1.52 tau_p900_ns 1.97 tau_p1050_ns 1.87 \
                            tau_p1200_ns 1.66 tau_n600_ns 1.41 tau_n750_ns 1.55 tau_n900_ns 1.95 \
                            tau_n1050_ns 1.84 tau_n1200_ns 1.62 tau_comp_ns 0.4 tap_error_mv 1.0] \
        mdac   [dict create slew_v_us 150.0 full_swing_error_mv 0.1 \
                            dac_error_m3_mv 0.2 dac_error_m2_mv 0.1 dac_error_m1_mv 0.15 dac_error_0_mv 0.0 \
                            dac_error_p1_mv -0.15 dac_error_p2_mv -0.1 dac_error_p3_mv -0.25] \
        subadc [dict create threshold_err0_mv 2.0 threshold_err1_mv 1.0 threshold_err2_mv 0.5 \
                            threshold_err3_mv -0.5 threshold_err4_mv -1.0 threshold_err5_mv -3.0 \
                            thresholds_clipped 0 vref_v 0.594] \
        noise  [dict create noise_uv 120.0]]
    foreach {block name value} $args {
        dict set blocks $block $name $value
    }
    return $blocks
}

# Codes of an ideal 10-bit quantiser (-512 to 511) for a coherent sine of
# the given amplitude in codes
proc quantised_sine {count cycles amplitude} {
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        set value [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $count + 0.1)}]
        lappend codes [expr {max(-512, min(511, int(floor($value))))}]
    }
    return $codes
}
