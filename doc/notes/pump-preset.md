# Pump: preset accuracy

The first preset path joined vctrl to the dummy node through a transmission gate and let the
dummy amplifier follow vmid. Starting from 0.45 V, vctrl was still 26 mV below vmid after
0.2 µs at tt.

Four errors added up. The filter's C1 keeps drawing current through R1 long after vctrl arrives
(R1 C1 = 420 ns, about 23 µA at 0.2 µs), and a single-stage amplifier delivers it only with an
input error of I/Gm. The gate dropped a further 3 mV at that current. The switches that enable
the extra output devices in preset dropped 50 mV on the PMOS side, which weakened the source
half of the output. At ss the mirror diodes, sized for the 10 µA tails, carried 50 µA in preset
and pushed the input devices on the summing side close to triode, which added a 3 mV offset.

A second attempt let the replica loop, which has two gain stages, drive vctrl through the
replica node. The Miller capacitor coupled the fast swing of vctrl onto vbn, and the 5 µA
replica amplifier needed more than 0.2 µs to recover, so that path was dropped.

In preset the dummy amplifier now takes its feedback from vctrl, so the gate drop is inside
the loop. Its tails rise by 40 µA, two more sets of output devices are switched in through wide
switches, and its mirror devices are twice as wide. The static error with 23 µA of load is
about 2.5 mV at tt and ss. The loop rings for about 80 ns after the large step because its
unity-gain frequency in preset is close to the mirror poles, and you should keep that in mind
before you raise the boost further.
