# Bias start-up overshoot

With a start-up kick transistor of L = 1 um, every output overshot its final current by 59 % at tt and 84 % at ff for a few tens of nanoseconds after en rose. The kick pulled pg low faster than the detector transistor could turn it off, so the mirrors briefly ran far above 20 uA. The kick is now L = 4 um. The overshoot is 27 % at tt, 18 % at ss and 39 % at ff, and the outputs reach 95 % of their final value 76 to 142 ns after en, well inside the 1 us that the start-up sequence allows.
