# Loop bench settings

# Preset codes of the loop runs; the band comes from the search at each corner
set presetTrim 0
set presetIcp 3

# Largest time step of the decks that hold the QVCO and its buffers
# The kit varactor model overflowed a cosh at 6 ps steps when the varactors were
# 1 um long. At 5 ps a quadrature sample reads 0.09 deg from its 4 ps reading and
# takes about a fifth less time; the buffers' edges set most of the steps.
set stepPs 5
set wholeStepPs 5

# Oscillator run time before the divider's reset is released (ns)
# The oscillator, vvar and the swing settle in this time, so the loop starts
# from a running oscillator and not from rest. After 40 ns vctrl at ss still sat
# 20 mV above its lock level from the start-up kick, and the ten-cycle run read
# 42 % from the model; after 80 ns it reads 12 %.
set oscillatorSettleNs 80

# Settling run: feedback late by this much at the start (ns)
set settleError 0.5

# Ten-cycle transistor run: feedback late by this much at the start (ns)
set transistorError 0.3

# Whole transistor loop: phase error at the start and length of the run
set wholeError 0.25
set wholeStopNs 950

# Span of the points on the kept band for the fit of f(vctrl), about vmid (V)
set tuneSpan 0.3

# Span of the loop bench's points about its estimated lock vctrl (V)
# The settling run's excursion must stay inside the fit: a start one band off at
# ff took vctrl 0.23 V below lock. The gain only places the points.
set lockSpan 0.5
set placementGain 125e6

# Hold vctrl at the lock level until this long before the first reference edge (ns)
# Left free, vctrl rose 3.5 to 4 mV while the oscillator started.
set holdLeadNs 0.5

# Settling run: first reference edge (ns)
# The divide-by-8's reset is released half a clock before its first fb edge,
# which needs about 5 ns from the start.
set settleReferenceNs 6

# Lock rule over the last reference cycles: spread, static error, period
set lockWindow 20
set settleBand 20e-12
set staticLimit 100e-12
set periodTolerance 20e-12

# Parallel ngspice runs of one bench
set workers 2

# Spacing of the two clocks-block runs about the lock vctrl (V)
# The first feedback edge is interpolated between them, so they are kept close.
set clockStep 0.05

