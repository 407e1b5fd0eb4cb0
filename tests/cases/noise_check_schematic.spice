.subckt comparator inp inn outp outn clk en ibias vdd vss
XMinput_p_a preamp_p inp tail_p vdd sg13_hv_pmos w=3u l=0.50u ng=1 m=2
XMinput_p_b preamp_n inn tail_p vdd sg13_hv_pmos w=3u l=0.50u ng=1 m=2
XMinput_p_dummy vdd vdd vdd vdd sg13_hv_pmos w=3u l=0.50u ng=1 m=2
XMinput_n_a fold_p inp tail_n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XMinput_n_b fold_n inn tail_n vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XMinput_n_dummy vss vss vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 m=2
XMload_a preamp_p preamp_p vss vss sg13_hv_nmos w=1u l=4.00u ng=1 m=2
XMload_b preamp_n preamp_n vss vss sg13_hv_nmos w=1u l=4.00u ng=1 m=2
XMload_dummy vss vss vss vss sg13_hv_nmos w=1u l=4.00u ng=1 m=2
XMfold_p_ref fold_p fold_p vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
XMfold_p_out preamp_n fold_p vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
XMfold_p_dummy vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
XMfold_n_ref fold_n fold_n vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
XMfold_n_out preamp_p fold_n vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
XMfold_n_dummy vdd vdd vdd vdd sg13_hv_pmos w=0.5u l=1.00u ng=1 m=2
.ends
