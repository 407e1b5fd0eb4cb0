* pair: systematic input offset of each gallery pair, tail and loads ideal and equal
Vdd vdd 0 {vdd}

* inputs about vdd/2, vid = v(inp) - v(inn) swept
Vcm cm 0 {vdd/2}
Vid id 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5

* nMOS pairs, loads from vdd, 0.5 V across each at balance
Itail_n_row_small tail_n_row_small 0 20u
Rp_n_row_small vdd outp_n_row_small 50k
Rn_n_row_small vdd outn_n_row_small 50k
Xn_row_small inp inn outp_n_row_small outn_n_row_small tail_n_row_small 0 gal_pair_n_row_small

Itail_n_quad_small tail_n_quad_small 0 20u
Rp_n_quad_small vdd outp_n_quad_small 50k
Rn_n_quad_small vdd outn_n_quad_small 50k
Xn_quad_small inp inn outp_n_quad_small outn_n_quad_small tail_n_quad_small 0 gal_pair_n_quad_small

Itail_n_row_large tail_n_row_large 0 80u
Rp_n_row_large vdd outp_n_row_large 12.5k
Rn_n_row_large vdd outn_n_row_large 12.5k
Xn_row_large inp inn outp_n_row_large outn_n_row_large tail_n_row_large 0 gal_pair_n_row_large

Itail_n_quad_large tail_n_quad_large 0 40u
Rp_n_quad_large vdd outp_n_quad_large 25k
Rn_n_quad_large vdd outn_n_quad_large 25k
Xn_quad_large inp inn outp_n_quad_large outn_n_quad_large tail_n_quad_large 0 gal_pair_n_quad_large

* pMOS pairs, tail from vdd, loads to ground
Itail_p_row_small vdd tail_p_row_small 20u
Rp_p_row_small outp_p_row_small 0 50k
Rn_p_row_small outn_p_row_small 0 50k
Xp_row_small inp inn outp_p_row_small outn_p_row_small tail_p_row_small vdd gal_pair_p_row_small

Itail_p_quad_small vdd tail_p_quad_small 20u
Rp_p_quad_small outp_p_quad_small 0 50k
Rn_p_quad_small outn_p_quad_small 0 50k
Xp_quad_small inp inn outp_p_quad_small outn_p_quad_small tail_p_quad_small vdd gal_pair_p_quad_small

Itail_p_row_large vdd tail_p_row_large 80u
Rp_p_row_large outp_p_row_large 0 12.5k
Rn_p_row_large outn_p_row_large 0 12.5k
Xp_row_large inp inn outp_p_row_large outn_p_row_large tail_p_row_large vdd gal_pair_p_row_large

Itail_p_quad_large vdd tail_p_quad_large 40u
Rp_p_quad_large outp_p_quad_large 0 25k
Rn_p_quad_large outn_p_quad_large 0 25k
Xp_quad_large inp inn outp_p_quad_large outn_p_quad_large tail_p_quad_large vdd gal_pair_p_quad_large

.control
set num_threads=1

* Both types lower v(outp) - v(outn) as vid rises, so each pair crosses zero once. The sweep
* holds the offsets of mismatch samples, more than eight standard deviations of the small
* nMOS pairs. Outside it meas finds no crossing and the run fails.
dc Vid -100m 100m 0.1m
foreach name n_row_small n_quad_small n_row_large n_quad_large p_row_small p_quad_small p_row_large p_quad_large
  meas dc vos_v_{$name} when v(outp_{$name})=v(outn_{$name})
  let vos_signed_mv_{$name} = vos_v_{$name} * 1000
  let vos_mv = abs(vos_signed_mv_{$name})
  print vos_mv
  print vos_signed_mv_{$name}
end
.endc
.end
