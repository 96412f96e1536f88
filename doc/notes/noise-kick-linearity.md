# Kick size and linearity

The noise bench kicks each node with 10 fC, under 1 % of a tank node's charge swing (about 2.5 pF at 0.62 V). To check that the phase steps are linear in the charge, the kicked run of the bench's run at tt (band 18) was run once more with every kick doubled to 20 fC, and fitted against the same unkicked run.

| Sensitivity | 10 fC | 20 fC | Change |
|---|---|---|---|
| Tank node ip, rms of h over the cycle | 1.105e11 rad/C | 1.103e11 rad/C | -0.2 % |
| Switching tail's common node, rms | 4.612e10 rad/C | 4.613e10 rad/C | 0.0 % |
| Coupling tail's common node, rms | 6.93e10 rad/C | 7.06e10 rad/C | 1.8 % |
| vctrl, K | 106.4 MHz/V | 107.0 MHz/V | 0.6 % |
| Switching tail's gate, K | -208.1 MHz/V | -206.5 MHz/V | -0.8 % |
| Coupling tail's gate, K | 182.9 MHz/V | 172.8 MHz/V | -5.5 % |
| vvar through a varactor gate, K | -75.8 MHz/V | -115.3 MHz/V | 52 % |

The tank's eight kicks moved by 0.4 to 3 % one by one, and the largest ones by under 1.5 %, so 10 fC is kept. The slow nodes' sensitivities come from the end of the run, where the fit's residual is ten times that of the fast kicks (79 against 9 urad at 10 fC). vvar's is not determined to better than a factor of two, because a kick on vvar reaches the varactors only through their 4.5 kOhm gate resistors and leaves a small, slow step on the gates. Its share of jitter_bias carries that uncertainty.
