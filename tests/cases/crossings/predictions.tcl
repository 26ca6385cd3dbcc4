design designs/standin.tcl
block standin
spec ROOT/signoff/standin.limits.toml
vcm 0.45
input_range {0.2 0.65}
crossings_file ROOT/signoff/standin.crossings.toml
crossings {
    hot_high {
        corner {process ss vdd 2.75 temp 125 res nom cap nom cload 1e-11 ibias_scale 1.0}
        figures {gbw 12.1 phase_margin 71 dc_gain 61 slew_rise 17 slew_fall 20 slew 17 current 400}
        overdrive {vcm 0.5 low 0.4 high 0.6}
    }
    cold_low {
        corner {process ff vdd 2.0 temp -40 res nom cap nom cload 1e-11 ibias_scale 1.0}
        figures {gbw 9.2 phase_margin 70 dc_gain 60 slew_rise 12.5 slew_fall 15 slew 12.5 current 420}
        overdrive {vcm 0.3 low 0.2 high 0.35}
    }
    broken {
        corner {process sf vdd 2.5 temp -40 res nom cap nom cload 1e-11 ibias_scale 1.0}
        figures {gbw 11 phase_margin 70 dc_gain 60 slew_rise 15 slew_fall 18 slew 15 current 410}
        overdrive {vcm 0.4 low 0.3 high 0.45}
    }
}
