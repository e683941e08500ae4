#------------------------------------------------------------------------------
# model_params.tcl  Stage model parameters from block simulations
#------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval params {
    namespace export *

    # Ideal comparator thresholds at a 0.6 V reference, mV
    variable ideal_thresholds {-375.0 -225.0 -75.0 75.0 225.0 375.0}

    # Figures each block simulation must print
    variable needed {
        array  {ct_p_ff ct_n_ff cp_p_ff cp_n_ff ratio_error_pct}
        loop   {dc_gain_db dc_gain_swing_db gbw_mhz beta}
        track  {tau_p600_ns tau_p750_ns tau_p900_ns tau_p1050_ns tau_p1200_ns
                tau_n600_ns tau_n750_ns tau_n900_ns tau_n1050_ns tau_n1200_ns
                tau_comp_ns tap_error_mv}
        mdac   {slew_v_us full_swing_error_mv dac_error_m3_mv dac_error_m2_mv dac_error_m1_mv
                dac_error_0_mv dac_error_p1_mv dac_error_p2_mv dac_error_p3_mv}
        subadc {threshold_err0_mv threshold_err1_mv threshold_err2_mv threshold_err3_mv
                threshold_err4_mv threshold_err5_mv thresholds_clipped vref_v}
        noise  {noise_uv}
    }
}

#==============================================================================
# Figures
#==============================================================================
# Lines "name = number" of a simulation log, as a dict. A name printed twice
# keeps its last value, as ngspice's echo of a repeated measure does.
proc params::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

# The figures of one block, checked for presence and sense
proc params::block_figures {block figures} {
    variable needed
    if {![dict exists $needed $block]} {
        error "unknown block $block"
    }
    set result [dict create]
    foreach name [dict get $needed $block] {
        if {![dict exists $figures $name]} {
            error "the $block simulation printed no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "the $block simulation printed $name = $value"
        }
        dict set result $name $value
    }
    return $result
}

#==============================================================================
# Derivation
#==============================================================================
# blocks is a dict of block name to its figures dict. Returns the model
# parameters as a dict in the order of vs_stage_model's parameter list.
proc params::derive {blocks} {
    variable ideal_thresholds
    foreach block {array loop track mdac subadc noise} {
        if {![dict exists $blocks $block]} {
            error "no figures of the $block simulation"
        }
        set $block [block_figures $block [dict get $blocks $block]]
    }

    # Array: the whole capacitance less its parasitic is the sampling
    # capacitance, four units. The DAC units stand to the feedback unit as
    # 1 + ratio error.
    set ct [expr {([dict get $array ct_p_ff] + [dict get $array ct_n_ff]) / 2.0}]
    set cp_array [expr {([dict get $array cp_p_ff] + [dict get $array cp_n_ff]) / 2.0}]
    set cs [expr {$ct - $cp_array}]
    if {$cs <= 0 || $cp_array < 0} {
        error "array capacitances make no sense: Ct $ct fF, Cp $cp_array fF"
    }
    set ratio [expr {1.0 + [dict get $array ratio_error_pct] / 100.0}]
    set cf [expr {$cs / (1.0 + 3.0 * $ratio)}]
    set cd [expr {$cf * $ratio}]

    # Loop: the feedback factor sets the whole summing-node capacitance,
    # which holds the OTA input on top of the array's own parasitic.
    set beta [dict get $loop beta]
    if {$beta <= 0 || $beta >= 1} {
        error "feedback factor $beta lies outside 0 to 1"
    }
    set cp [expr {$cf / $beta - $cs}]
    if {$cp < $cp_array} {
        error [format "the loop's feedback factor %.4f leaves %.1f fF on the summing node, less than the array's own %.1f fF" \
            $beta $cp $cp_array]
    }

    foreach name {dc_gain_db dc_gain_swing_db gbw_mhz} {
        if {[dict get $loop $name] <= 0} {
            error "loop figure $name = [dict get $loop $name] is not positive"
        }
    }
    foreach {block name} {track tau_comp_ns mdac slew_v_us noise noise_uv} {
        if {[dict get [set $block] $name] <= 0} {
            error "$block figure $name = [dict get [set $block] $name] is not positive"
        }
    }

    # Tracking time constant of each MDAC side at its pin, 0.6 to 1.2 V
    set tau {}
    foreach side {p n} {
        foreach level {600 750 900 1050 1200} index {0 1 2 3 4} {
            set value [dict get $track tau_${side}${level}_ns]
            if {$value <= 0} {
                error "track figure tau_${side}${level}_ns = $value is not positive"
            }
            lappend tau TAU_[string toupper $side]${index}_NS $value
        }
    }

    # Thresholds at the pins: the ideal places scale with the reference of
    # the threshold run, and a clipped search leaves no threshold at all.
    if {[dict get $subadc thresholds_clipped] != 0} {
        error "[dict get $subadc thresholds_clipped] threshold searches ended at their window, so the sub-ADC has no threshold to give the model"
    }
    set vref [dict get $subadc vref_v]
    if {$vref < 0.5 || $vref > 0.7} {
        error "reference of the threshold run $vref V lies outside 0.5 to 0.7 V"
    }

    # DAC: the forced-code run's residue near zero for each code, less what
    # the charge equation already gives there (-D*VREF*r/4 at the output
    # with the DAC units r above the feedback unit), at the output
    set dac {}
    foreach code {-3 -2 -1 0 1 2 3} name {M3 M2 M1 0 P1 P2 P3} {
        set figure dac_error_[string tolower [string map {M m P p} $name]]_mv
        set error_mv [dict get $mdac $figure]
        lappend dac DAC_ERR_${name}_MV [expr {4.0 * $error_mv + 1e3 * $code * 0.6 * ($ratio - 1.0) / 4.0}]
    }

    set result [dict create \
        CS_FF         $cs \
        CF_FF         $cf \
        CD_FF         $cd \
        CP_FF         $cp \
        {*}$dac \
        GAIN_ZERO_DB  [dict get $loop dc_gain_db] \
        GAIN_SWING_DB [dict get $loop dc_gain_swing_db] \
        GBW_MHZ       [dict get $loop gbw_mhz] \
        SLEW_V_US     [dict get $mdac slew_v_us] \
        {*}$tau \
        TAU_COMP_NS   [dict get $track tau_comp_ns] \
        NOISE_UV      [dict get $noise noise_uv]]
    foreach k {0 1 2 3 4 5} ideal $ideal_thresholds {
        dict set result TH${k}_MV [expr {$ideal * $vref / 0.6 + [dict get $subadc threshold_err${k}_mv]}]
    }
    return $result
}

#==============================================================================
# Output
#==============================================================================
# Parameter overrides for vs_stage_model, included in its parameter list.
# overrides replaces or adds entries (offsets, noise) for one run.
proc params::svh {parameters overrides source} {
    set all [dict merge $parameters $overrides]
    set lines [list \
        "// Generated by model/model_params.tcl from $source; do not edit." \
        "// Parameter overrides of vs_stage_model, one run."]
    set entries {}
    dict for {name value} $all {
        if {![string is double -strict $value]} {
            error "parameter $name = $value is not a number"
        }
        lappend entries [format "        .%-14s (%.6g)" $name $value]
    }
    lappend lines [join $entries ",\n"]
    return [join $lines \n]\n
}
