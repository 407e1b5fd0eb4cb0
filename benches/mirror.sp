* mirror: output current of each gallery mirror against N times its reference, output held at the reference's voltage
Vdd vdd 0 {vdd}

* A reference takes 10 uA a unit of the small size (w/l 1/1) and 20 uA a unit of the large
* (4/2), the same current a square.

* nMOS mirrors, the reference fed from vdd, the output current read through Vout
Iref_n_1to1_small vdd ref_n_1to1_small 20u
Ehold_n_1to1_small hold_n_1to1_small 0 ref_n_1to1_small 0 1
Vout_n_1to1_small hold_n_1to1_small out_n_1to1_small 0
Xn_1to1_small ref_n_1to1_small out_n_1to1_small 0 gal_mirror_n_1to1_small

Iref_n_1to4_small vdd ref_n_1to4_small 10u
Ehold_n_1to4_small hold_n_1to4_small 0 ref_n_1to4_small 0 1
Vout_n_1to4_small hold_n_1to4_small out_n_1to4_small 0
Xn_1to4_small ref_n_1to4_small out_n_1to4_small 0 gal_mirror_n_1to4_small

Iref_n_1to8_small vdd ref_n_1to8_small 10u
Ehold_n_1to8_small hold_n_1to8_small 0 ref_n_1to8_small 0 1
Vout_n_1to8_small hold_n_1to8_small out_n_1to8_small 0
Xn_1to8_small ref_n_1to8_small out_n_1to8_small 0 gal_mirror_n_1to8_small

Iref_n_1to1_large vdd ref_n_1to1_large 40u
Ehold_n_1to1_large hold_n_1to1_large 0 ref_n_1to1_large 0 1
Vout_n_1to1_large hold_n_1to1_large out_n_1to1_large 0
Xn_1to1_large ref_n_1to1_large out_n_1to1_large 0 gal_mirror_n_1to1_large

Iref_n_1to4_large vdd ref_n_1to4_large 20u
Ehold_n_1to4_large hold_n_1to4_large 0 ref_n_1to4_large 0 1
Vout_n_1to4_large hold_n_1to4_large out_n_1to4_large 0
Xn_1to4_large ref_n_1to4_large out_n_1to4_large 0 gal_mirror_n_1to4_large

Iref_n_1to8_large vdd ref_n_1to8_large 20u
Ehold_n_1to8_large hold_n_1to8_large 0 ref_n_1to8_large 0 1
Vout_n_1to8_large hold_n_1to8_large out_n_1to8_large 0
Xn_1to8_large ref_n_1to8_large out_n_1to8_large 0 gal_mirror_n_1to8_large

* pMOS mirrors, the reference drawn to ground
Iref_p_1to1_small ref_p_1to1_small 0 20u
Ehold_p_1to1_small hold_p_1to1_small 0 ref_p_1to1_small 0 1
Vout_p_1to1_small out_p_1to1_small hold_p_1to1_small 0
Xp_1to1_small ref_p_1to1_small out_p_1to1_small vdd gal_mirror_p_1to1_small

Iref_p_1to4_small ref_p_1to4_small 0 10u
Ehold_p_1to4_small hold_p_1to4_small 0 ref_p_1to4_small 0 1
Vout_p_1to4_small out_p_1to4_small hold_p_1to4_small 0
Xp_1to4_small ref_p_1to4_small out_p_1to4_small vdd gal_mirror_p_1to4_small

Iref_p_1to8_small ref_p_1to8_small 0 10u
Ehold_p_1to8_small hold_p_1to8_small 0 ref_p_1to8_small 0 1
Vout_p_1to8_small out_p_1to8_small hold_p_1to8_small 0
Xp_1to8_small ref_p_1to8_small out_p_1to8_small vdd gal_mirror_p_1to8_small

Iref_p_1to1_large ref_p_1to1_large 0 40u
Ehold_p_1to1_large hold_p_1to1_large 0 ref_p_1to1_large 0 1
Vout_p_1to1_large out_p_1to1_large hold_p_1to1_large 0
Xp_1to1_large ref_p_1to1_large out_p_1to1_large vdd gal_mirror_p_1to1_large

Iref_p_1to4_large ref_p_1to4_large 0 20u
Ehold_p_1to4_large hold_p_1to4_large 0 ref_p_1to4_large 0 1
Vout_p_1to4_large out_p_1to4_large hold_p_1to4_large 0
Xp_1to4_large ref_p_1to4_large out_p_1to4_large vdd gal_mirror_p_1to4_large

Iref_p_1to8_large ref_p_1to8_large 0 20u
Ehold_p_1to8_large hold_p_1to8_large 0 ref_p_1to8_large 0 1
Vout_p_1to8_large out_p_1to8_large hold_p_1to8_large 0
Xp_1to8_large ref_p_1to8_large out_p_1to8_large vdd gal_mirror_p_1to8_large

.control
set num_threads=1
op

* signed error of each mirror against N times its reference
let ratio_err_signed_pct_n_1to1_small = (i(vout_n_1to1_small) / (1 * 20u) - 1) * 100
let ratio_err_signed_pct_n_1to4_small = (i(vout_n_1to4_small) / (4 * 10u) - 1) * 100
let ratio_err_signed_pct_n_1to8_small = (i(vout_n_1to8_small) / (8 * 10u) - 1) * 100
let ratio_err_signed_pct_n_1to1_large = (i(vout_n_1to1_large) / (1 * 40u) - 1) * 100
let ratio_err_signed_pct_n_1to4_large = (i(vout_n_1to4_large) / (4 * 20u) - 1) * 100
let ratio_err_signed_pct_n_1to8_large = (i(vout_n_1to8_large) / (8 * 20u) - 1) * 100
let ratio_err_signed_pct_p_1to1_small = (i(vout_p_1to1_small) / (1 * 20u) - 1) * 100
let ratio_err_signed_pct_p_1to4_small = (i(vout_p_1to4_small) / (4 * 10u) - 1) * 100
let ratio_err_signed_pct_p_1to8_small = (i(vout_p_1to8_small) / (8 * 10u) - 1) * 100
let ratio_err_signed_pct_p_1to1_large = (i(vout_p_1to1_large) / (1 * 40u) - 1) * 100
let ratio_err_signed_pct_p_1to4_large = (i(vout_p_1to4_large) / (4 * 20u) - 1) * 100
let ratio_err_signed_pct_p_1to8_large = (i(vout_p_1to8_large) / (8 * 20u) - 1) * 100

* gate-source voltage of each reference
let vgs_v_n_1to1_small = v(ref_n_1to1_small)
let vgs_v_n_1to4_small = v(ref_n_1to4_small)
let vgs_v_n_1to8_small = v(ref_n_1to8_small)
let vgs_v_n_1to1_large = v(ref_n_1to1_large)
let vgs_v_n_1to4_large = v(ref_n_1to4_large)
let vgs_v_n_1to8_large = v(ref_n_1to8_large)
let vgs_v_p_1to1_small = v(vdd) - v(ref_p_1to1_small)
let vgs_v_p_1to4_small = v(vdd) - v(ref_p_1to4_small)
let vgs_v_p_1to8_small = v(vdd) - v(ref_p_1to8_small)
let vgs_v_p_1to1_large = v(vdd) - v(ref_p_1to1_large)
let vgs_v_p_1to4_large = v(vdd) - v(ref_p_1to4_large)
let vgs_v_p_1to8_large = v(vdd) - v(ref_p_1to8_large)

* each mirror's figures, the row judging every ratio_err_pct
foreach name n_1to1_small n_1to4_small n_1to8_small n_1to1_large n_1to4_large n_1to8_large p_1to1_small p_1to4_small p_1to8_small p_1to1_large p_1to4_large p_1to8_large
  let ratio_err_pct = abs(ratio_err_signed_pct_{$name})
  print ratio_err_pct
  print ratio_err_signed_pct_{$name}
  print vgs_v_{$name}
end

* gm/Id of each reference, d ln(Iref) / d Vgs between this operating point and one with every
* reference 1 % higher. It holds on the extracted cells, whose devices signoff renumbers.
set nominal = $curplot
foreach name n_1to1_small n_1to4_small n_1to8_small n_1to1_large n_1to4_large n_1to8_large p_1to1_small p_1to4_small p_1to8_small p_1to1_large p_1to4_large p_1to8_large
  alter @iref_{$name}[dc] = 1.01 * @iref_{$name}[dc]
end
op
foreach name n_1to1_small n_1to4_small n_1to8_small n_1to1_large n_1to4_large n_1to8_large
  let gm_id_{$name} = ln(1.01) / (v(ref_{$name}) - {$nominal}.vgs_v_{$name})
  print gm_id_{$name}
end
foreach name p_1to1_small p_1to4_small p_1to8_small p_1to1_large p_1to4_large p_1to8_large
  let gm_id_{$name} = ln(1.01) / (v(vdd) - v(ref_{$name}) - {$nominal}.vgs_v_{$name})
  print gm_id_{$name}
end
.endc
.end
