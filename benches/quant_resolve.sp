quant_resolve: StrongARM decision time, sign and kickback
* ==============================================================================
* quant_resolve.sp   Comparator decision time, sign and kickback
* ==============================================================================

.param period = 195.3125n
.param vcm    = {vdd/2}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

VDDQ vddq 0 {vdd}
VDDB vddb 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe, rising 100 ns into each period
* ------------------------------------------------------------------------------

VSTB strobe_src 0 PULSE(0 {vdd} 100n 0.5n 0.5n 95n {period})
RSTB strobe_src strobe 50

* ------------------------------------------------------------------------------
* Summer-like inputs
* ------------------------------------------------------------------------------

* Differential input per period: +10, -1, +1, -1, 0, 0 mV. Each level is
* loaded while the switches are closed and held on 1.2 pF once they open.
*
* The threshold ramp follows at 1.2 us. It holds -2 mV for decisions 6 and
* 7, rises to +2 mV at decision 107 and falls back to -2 mV at decision
* 207, so the held input moves 0.04 mV from one decision to the next. The
* ramp's corners fall at the switch opening, 5.25 ns ahead of each strobe.
.param tramp0 = {94.75n + 7*period}
.param tramp1 = {94.75n + 107*period}
.param tramp2 = {94.75n + 207*period}
.param ramp   = 1m
VINP src_p 0 PWL(0 {vcm+5m} 150n {vcm+5m} 151n {vcm-0.5m} 345n {vcm-0.5m} 346n {vcm+0.5m}
+ 541n {vcm+0.5m} 542n {vcm-0.5m} 736n {vcm-0.5m} 737n {vcm} 1.2u {vcm}
+ 1.201u {vcm-ramp} {tramp0} {vcm-ramp} {tramp1} {vcm+ramp} {tramp2} {vcm-ramp})
VINN src_n 0 PWL(0 {vcm-5m} 150n {vcm-5m} 151n {vcm+0.5m} 345n {vcm+0.5m} 346n {vcm-0.5m}
+ 541n {vcm-0.5m} 542n {vcm+0.5m} 736n {vcm+0.5m} 737n {vcm} 1.2u {vcm}
+ 1.201u {vcm+ramp} {tramp0} {vcm+ramp} {tramp1} {vcm-ramp} {tramp2} {vcm+ramp})
RINP src_p drive_p 50
RINN src_n drive_n 50

* switches open 5 ns before the strobe rises and close 3 ns after it falls
VSW  sw_src  0 PULSE({vdd} 0 94.5n 0.5n 0.5n 103.5n {period})
VSWB swb_src 0 PULSE(0 {vdd} 94.5n 0.5n 0.5n 103.5n {period})
RSW  sw_src  sw  50
RSWB swb_src swb 50
XSNP inp  sw  drive_p 0    sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSPP inp  swb drive_p vddb sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSNN inn  sw  drive_n 0    sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XSPN inn  swb drive_n vddb sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 1.2 pF per side, as the summer presents
XCP  inp 0 cap_cmim w=28.3u l=28.3u
XCN  inn 0 cap_cmim w=28.3u l=28.3u

* ------------------------------------------------------------------------------
* Comparator and its load
* ------------------------------------------------------------------------------

XDUT inp inn strobe d db vddq 0 quant

* the three gate inputs that D meets in the clock generator, plus wiring
XLN1 load1 d 0    0    sg13_lv_nmos w=0.5u l=0.13u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u
XLP1 load1 d vddb vddb sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XLN2 load2 d 0    0    sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XLP2 load2 d vddb vddb sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XLN3 load3 d 0    0    sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XLP3 load3 d vddb vddb sg13_lv_pmos w=1u   l=0.13u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCWD d 0 cparasitic c=10f

.options method=gear reltol=1e-4
.save v(vddq) v(strobe) v(inp) v(inn) v(d) v(db) i(VDDQ)

.control
tran 20p 40.73u 0 1n
meas tran supply find v(vddq) at=1n
let vmid = supply/2
let vd = v(inp) - v(inn)
let vc = (v(inp) + v(inn))/2

* decision times
meas tran strobe_1 when v(strobe)=$&vmid rise=2
meas tran strobe_2 when v(strobe)=$&vmid rise=3
meas tran strobe_3 when v(strobe)=$&vmid rise=4
meas tran d_fall_1 when v(d)=$&vmid fall=1 td=290n
meas tran d_rise_2 when v(d)=$&vmid rise=1 td=485n
meas tran d_fall_3 when v(d)=$&vmid fall=1 td=680n
let neg_1 = (d_fall_1 - strobe_1)*1e9
let neg_3 = (d_fall_3 - strobe_3)*1e9
let t_pos = (d_rise_2 - strobe_2)*1e9
let t_neg = max(neg_1, neg_3)
let t_all = max(t_pos, t_neg)
echo "t_resolve_pos_ns = $&t_pos"
echo "t_resolve_neg_ns = $&t_neg"
echo "t_resolve_ns = $&t_all"

* decisions, read just before the next strobe
meas tran d_0 find v(d) at=290n
meas tran d_1 find v(d) at=485n
meas tran d_2 find v(d) at=680n
meas tran d_3 find v(d) at=876n
let sign = (d_0 gt vmid) * (d_1 lt vmid) * (d_2 gt vmid) * (d_3 lt vmid)
echo "sign_ok = $&sign"

* input at the decision instant
meas tran vd_1 find vd at=294n
meas tran vd_2 find vd at=489n
meas tran vd_3 find vd at=685n
let vin_1 = vd_1*1e3
let vin_2 = vd_2*1e3
let vin_3 = vd_3*1e3
echo "vin_neg_first_mv = $&vin_1"
echo "vin_pos_mv = $&vin_2"
echo "vin_neg_second_mv = $&vin_3"

* kickback, strobe rise to just before the switches close
meas tran kick_max_1 max vd from=294n to=392n
meas tran kick_min_1 min vd from=294n to=392n
meas tran kick_max_2 max vd from=489n to=587n
meas tran kick_min_2 min vd from=489n to=587n
meas tran kick_max_3 max vd from=685n to=783n
meas tran kick_min_3 min vd from=685n to=783n
let kick_1 = max(kick_max_1 - vd_1, vd_1 - kick_min_1)
let kick_2 = max(kick_max_2 - vd_2, vd_2 - kick_min_2)
let kick_3 = max(kick_max_3 - vd_3, vd_3 - kick_min_3)
let kick = max(max(kick_1, kick_2), kick_3)*1e3
echo "kickback_mv = $&kick"
meas tran cm_before find vc at=489n
meas tran cm_max max vc from=489n to=587n
meas tran cm_min min vc from=489n to=587n
let kick_cm = max(cm_max - cm_before, cm_before - cm_min)*1e3
echo "kickback_cm_mv = $&kick_cm"

* zero input, twice: the latch must still hold a valid level
meas tran d_4 find v(d) at=1071n
meas tran db_4 find v(db) at=1071n
meas tran d_5 find v(d) at=1166n
meas tran db_5 find v(db) at=1166n
let valid = (abs(d_4 - db_4) gt 0.8*supply) * (abs(d_5 - db_5) gt 0.8*supply)
echo "zero_valid = $&valid"
let zero_4 = d_4 gt vmid
let zero_5 = d_5 gt vmid
echo "zero_decision_first = $&zero_4"
echo "zero_decision_second = $&zero_5"

* supply current over four whole periods
meas tran iavg avg i(VDDQ) from=195.3125n to=976.5625n
let idd = -iavg*1e6
echo "idd_ua = $&idd"

* ------------------------------------------------------------------------------
* Offset and hysteresis on the threshold ramp
* ------------------------------------------------------------------------------

* Each threshold lies between the held inputs of the first decision that
* changes on its ramp and of the one before it. The up threshold follows a
* low decision and the down threshold a high one. Where the comparator
* favours the opposite of its last decision, the decisions between the two
* thresholds alternate and the hysteresis comes out negative. Both ends of
* each ramp must give steady decisions, otherwise the run fails.
let period = 195.3125e-9
let strobe_0 = 100e-9

* rising ramp, decisions 7 to 107
let td_up = strobe_0 + 7*period + 3e-9
meas tran t_up_flip when v(d)=$&vmid rise=1 td=$&td_up
let k_up = floor((t_up_flip - strobe_0)/period)
let t_up_at = strobe_0 + k_up*period - 1e-9
let t_up_before = t_up_at - period
meas tran vd_up_at find vd at=$&t_up_at
meas tran vd_up_before find vd at=$&t_up_before

* falling ramp, decisions 108 to 207
let td_dn = strobe_0 + 107*period + 3e-9
meas tran t_dn_flip when v(d)=$&vmid fall=1 td=$&td_dn
let k_dn = floor((t_dn_flip - strobe_0)/period)
let t_dn_at = strobe_0 + k_dn*period - 1e-9
let t_dn_before = t_dn_at - period
meas tran vd_dn_at find vd at=$&t_dn_at
meas tran vd_dn_before find vd at=$&t_dn_before

* decisions 7, 106, 107, 206 and 207, each read before the next strobe
let t_read_7 = strobe_0 + 8*period - 5e-9
let t_read_106 = strobe_0 + 107*period - 5e-9
let t_read_107 = strobe_0 + 108*period - 5e-9
let t_read_206 = strobe_0 + 207*period - 5e-9
let t_read_207 = strobe_0 + 208*period - 5e-9
meas tran d_ramp_7 find v(d) at=$&t_read_7
meas tran d_ramp_106 find v(d) at=$&t_read_106
meas tran d_ramp_107 find v(d) at=$&t_read_107
meas tran d_ramp_206 find v(d) at=$&t_read_206
meas tran d_ramp_207 find v(d) at=$&t_read_207
let ends_ok = (d_ramp_7 lt vmid) * (d_ramp_106 gt vmid) * (d_ramp_107 gt vmid) * (d_ramp_206 lt vmid) * (d_ramp_207 lt vmid)

let step_up = abs(vd_up_at - vd_up_before)*1e3
let step_dn = abs(vd_dn_at - vd_dn_before)*1e3
echo "ramp: rise at decision $&k_up, fall at $&k_dn, input steps there $&step_up and $&step_dn mV"
let flips_ok = (k_up ge 8) * (k_up le 106) * (k_dn ge 108) * (k_dn le 206)
let steps_ok = (step_up lt 0.05) * (step_dn lt 0.05)
if ends_ok * flips_ok * steps_ok < 0.5
  echo "error: the threshold ramp does not bracket both thresholds in steps below 0.05 mV"
  quit 1
end
let threshold_up = 0.5*(vd_up_at + vd_up_before)
let threshold_dn = 0.5*(vd_dn_at + vd_dn_before)
let offset = 0.5*(threshold_up + threshold_dn)*1e3
let hyst = (threshold_up - threshold_dn)*1e3
echo "comp_offset_mv = $&offset"
echo "comp_hyst_mv = $&hyst"
rusage totalcputime traniter tranpoints
.endc

.end
