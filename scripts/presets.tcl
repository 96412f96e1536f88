# Loop presets and filter values

# Preset band, vctrl and codes at each corner, from the oscillator bench
# ref_delay_ns places the first reference edge, which sets the phase error.
set presets {
    tt {band 16 vctrl 0.9 trim 0 icp 3 ref_delay_ns 14.0}
    ss {band 16 vctrl 0.9 trim 0 icp 3 ref_delay_ns 14.0}
    ff {band 16 vctrl 0.9 trim 0 icp 3 ref_delay_ns 14.0}
}

# Loop filter as drawn in the lpf cell, nominal
set filterR1 12e3
set filterC1 35e-12
set filterC2 0.1e-12
