* Trim case of bank_drc, three fingers against two drawn
XV t m vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=3 $ one more than drawn
