* Trim case of bank_drc, no trim varactor
XC t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
