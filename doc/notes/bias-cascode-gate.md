# Bias cascode gate pinned low

The first cascode gate bias used a diode-connected PMOS of W = 0.5 um and L = 4 um fed with 5 uA. Its gate-source voltage exceeded the supply, so the pc node sat at 0.07 V with the feeding NMOS in triode. The outputs still worked, but the mirror drain voltage then followed VDD minus the cascode's gate-source voltage instead of a designed value. The diode is now L = 1.5 um, which puts pc at 0.23 V at tt and leaves the output mirrors about 0.33 V of drain-source voltage. An output stays within 1 % of its current up to 1.40 V at tt and 1.25 V at ss, against about 0.83 V on the receiving diode.
