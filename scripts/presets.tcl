# Loop presets and filter values

# Preset band, vctrl and codes at each corner
# The tt band comes from the loaded oscillator bench. The ss and ff bands are
# scaled from its coverage at those corners.
# phase_error_ns is the feedback edge's delay after the reference at the start.
set presets {
    tt {band 16 vctrl 0.9 trim 0 icp 3 phase_error_ns 0.5}
    ss {band 22 vctrl 0.9 trim 0 icp 3 phase_error_ns 0.5}
    ff {band 11 vctrl 0.9 trim 0 icp 3 phase_error_ns 0.5}
}

# Largest time step of the decks that hold the QVCO
# The kit varactor model overflows a cosh when a Newton step overshoots, and
# 6 ps steps ran into it. The whole loop ran at 5 ps to fit its run time.
set stepPs 4
set wholeStepPs 5

# First feedback edge after the divider's reset, referred to the reference
# source, as the ten-cycle run at tt reads it
set firstFeedback 7.87

# Ten-cycle transistor run: feedback late by this much at the start, and the
# least step of vctrl over the first pump pulse that counts as a correction (V)
# The oscillator's start moves vctrl by about 20 mV through the varactors, so
# the error is large enough to step vctrl well past that.
set transistorError 0.3
set minimumMove 0.01

# Whole transistor loop: phase error at the start and length of the run
set wholeError 0.25
set wholeStopNs 950

# Least Kvco at the preset band for a loop run (MHz/V)
set minimumKvco 20

# Lock rule over the last reference cycles: spread, static error, period
set lockWindow 20
set settleBand 20e-12
set staticLimit 100e-12
set periodTolerance 20e-12

# Loop filter as drawn in the lpf cell, nominal
set filterR1 12e3
set filterC1 35e-12
set filterC2 0.1e-12
