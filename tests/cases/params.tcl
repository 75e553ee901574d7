# ==============================================================================
# params.tcl   Shapes of the generated test waveforms
# ==============================================================================

namespace eval cases {
    variable pi [expr {acos(-1)}]
    variable rectify {}
    variable coldstart {}
    variable offset {}
}

# ------------------------------------------------------------------------------
# Rectifier periods
# ------------------------------------------------------------------------------
# SI units. Pulses are {start end depth} in radians of the input phase, and
# depth is the fraction of out that the gate is pulled down by.

namespace eval cases {
    set alpha 0.6
    set quarter [expr {$pi / 2}]
    set centers [list $quarter [expr {3 * $quarter}] [expr {5 * $quarter}]]

    set common [dict create \
        period      2e-3 \
        span        2.5e-3 \
        steps       240 \
        amplitude   2.75 \
        current     1.2e-4 \
        lag         0.3 \
        out         2.3 \
        ripple      0.02 \
        settle      0.2 \
        load        6e-5 \
        load_ripple 1e-5 \
        edge        0.05 \
        drift       0.0 \
        dense       [list [expr {2 * $pi + 0.3}] [expr {2 * $pi + 1.0}]]]

    set single {}
    foreach center $centers {
        lappend single [list [expr {$center - $alpha}] [expr {$center + $alpha}] 0.95]
    }
    dict set common pulses $single

    # Two pulses per conduction, one of them shallow, and a glitch that
    # stays above out/2. The last period starts with the gate low and ends
    # with it high, so it holds one more rising edge than falling ones.
    lassign $centers first second third
    set split [list \
        [list [expr {$first - $alpha}]        [expr {$first + $alpha}]        0.95] \
        [list [expr {$second - $alpha}]       [expr {$second - 0.6 * $alpha}] 0.95] \
        [list [expr {$second - 0.4 * $alpha}] [expr {$second - 0.1 * $alpha}] 0.6] \
        [list [expr {$second + 0.2 * $alpha}] [expr {$second + 0.5 * $alpha}] 0.4] \
        [list [expr {$third - $alpha}]        [expr {$third - 0.6 * $alpha}]  0.95] \
        [list [expr {$third - 0.4 * $alpha}]  [expr {$third - 0.1 * $alpha}]  0.95]]

    dict set rectify rectify_base  $common
    dict set rectify rectify_drift [dict merge $common {drift 1e-3}]
    dict set rectify rectify_four  [dict merge $common [list drift -0.15e-3 pulses $split]]
    dict set rectify rectify_dead  [dict merge $common \
        {span 2e-3 steps 48 current -1.2e-4 settle 0.0 dense {}}]
    dict set rectify rectify_sag   [dict merge $common {steps 60 drift -0.5e-3 dense {}}]

    # written as two measured periods of half the length
    dict set rectify rectify_halves [dict merge $common \
        {steps 120 dense {} written_period 1e-3 written_count 2}]

    unset alpha quarter centers single split first second third common
}

# ------------------------------------------------------------------------------
# Cold starts
# ------------------------------------------------------------------------------
# Times in ms, voltages in V, ibias in nA. The gate follows the early shape
# up to the handoff time and out, less its pulses, after it.

namespace eval cases {
    set common {
        period  6
        end     40
        step    0.25
        edge    0.05
        handoff 10
        repeat  14
        out     {{0 0} {14 1.7} {18 1.5} {26 2.2} {40 2.2}}
        early   {{0 0} {2 0.9} {3.5 0.2} {5 1.3} {7 0.3} {8 0.5} {9 1.5}}
        bias    {{0 0} {6 0} {12 30} {16 20} {40 20}}
        pulses  {
            {17 18 0.95} {20 21 0.95} {23 24 0.95} {26 27 0.95} {29 30 0.95}
            {32 33 0.95} {35 36 0.95} {37 37.5 0.4} {39.5 41 0.6}
        }
    }

    dict set coldstart coldstart_dip      $common
    dict set coldstart coldstart_swap     [dict merge $common {
        early {{0 0} {2 1.3} {3.5 0.2} {5 0.9} {7 0.3} {8 0.5} {9 1.5}}
    }]
    dict set coldstart coldstart_late     [dict merge $common {
        step 0.5
        early {{0 0} {2 0.9} {3.5 0.2} {5 1.3} {7 0.3} {8 1.4} {9 1.5}}
        bias  {{0 0} {6.3 0} {12.3 30} {16 20} {40 20}}
    }]
    dict set coldstart coldstart_fallback [dict merge $common {
        out {{0 0} {20 1.8} {30 1.4} {40 1.4}}
    }]
    dict set coldstart coldstart_idle     [dict merge $common [list \
        step 0.5 pulses [lrange [dict get $common pulses] 0 5]]]
    dict set coldstart coldstart_warm     [dict merge $common {
        step 0.5 out {{0 1.7} {10 1.6} {20 2.0} {40 2.0}}
    }]
    dict set coldstart coldstart_nobias   [dict merge $common {
        step 1 bias {{0 0} {6 0} {12 30} {16 0} {40 0}}
    }]

    unset common
}

# ------------------------------------------------------------------------------
# Comparator ramps
# ------------------------------------------------------------------------------
# Times in ms, vdiff in mV. Each gate edge lasts edge ms, is centred on its
# time, and toggles the gate between out and low, starting from start. An
# optional lead of {time pulldown} points shapes the gate before the edges.

namespace eval cases {
    set common {
        end   24
        step  0.1
        edge  0.02
        low   0.0
        start high
        lead  {}
        vdiff {{0 -50} {1 -50} {11 50} {12 50} {22 -50} {24 -50}}
        out   {{0 2.75} {20 2.75} {24 2.7}}
    }

    dict set offset offset_hyst     [dict merge $common {edges {7.2 7.4 7.6 17.8}}]
    dict set offset offset_negative [dict merge $common {low 0.25 edges {5.5 15.5 15.7 16.0}}]
    dict set offset offset_swapped  [dict merge $common {start low edges {7.2 17.8}}]
    dict set offset offset_midway   [dict merge $common {
        step 0.5 lead {{0 0.5} {0.5 0.5} {0.52 0.0}} edges {7.2 17.8}
    }]
    dict set offset offset_stuck    [dict merge $common {step 0.5 edges {7.2}}]
    dict set offset offset_narrow   [dict merge $common {
        step 0.5 edges {5 17.8}
        vdiff {{0 0} {1 0} {11 50} {12 50} {22 -50} {24 -50}}
    }]

    unset common
}

# ------------------------------------------------------------------------------
# Loss budgets
# ------------------------------------------------------------------------------
# One period in equal steps after a lead, every column piecewise linear so
# that trapezoids are exact. A list gives a column's value at each step, a
# single number holds it constant. SI units.

namespace eval cases {
    variable loss {}

    dict set loss loss_base {
        lead         2e-5
        period       2e-3
        periods      1
        vin          {0 2 2 2 0 -2 -2 -2 0}
        iin          {-1e-4 1e-4 3e-4 3e-4 1e-4 -1e-4 -3e-4 -3e-4 -1e-4}
        vout         2.0
        iout         1.5e-4
        p_converter  {8e-6 16e-6 24e-6 24e-6 8e-6 16e-6 24e-6 24e-6 8e-6}
        p_switch     {4e-6 12e-6 20e-6 20e-6 4e-6 12e-6 20e-6 20e-6 4e-6}
        p_comparator 3e-6
        p_driver     {0 0 8e-6 0 0 0 8e-6 0 0}
        p_bias       1e-6
    }
}
