# Pump: UP/DN mismatch from model bins

The first pump drew each current group and the replica branch as one wide device (W = 96 µm for
six UP fingers, W = 32 µm for the replica unit, and so on). With the replica loop settled to
within 1 mV, the pump bench still read 1.3 % UP/DN mismatch at vmid with both switches on.

The SKY130 models are binned by width. Devices of different total width fall into different
bins, so the main groups and the replica branch did not share threshold and mobility even at
equal current density. The replica loop then matched the wrong devices.

Every matched device is now one unit finger repeated with m (W = 16 µm, L = 1 µm per 25 µA UP
finger, W = 6 µm, L = 1 µm per DN finger, with matching series and steering switches). The
mismatch across the window dropped to below 0.1 % at tt, ss and ff.
