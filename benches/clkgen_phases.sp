clkgen_phases: phase timing, range gating, reset state and supply current of the clock generator
* ==============================================================================
* clkgen_phases.sp   Phase gaps, leads, lags and reset state of clkgen
* ==============================================================================

.param period = 195.3125n

* ------------------------------------------------------------------------------
* Supplies, ramped from zero
* ------------------------------------------------------------------------------

VDDC vddc 0 PWL(0 0 100n {vdd})
VDDA vdda 0 PWL(0 0 100n {vdd})

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* rising clock edges at 10 ns + k periods
VCLK clk_src 0 PULSE(0 {vdd} 10n 0.5n 0.5n {period/2-0.5n} {period})
RCLK clk_src clk 50

* EN rises in period 4 and is taken at edge 5; RANGE goes low to high in
* period 8 and is taken at edge 9
VEN  en_src 0 PWL(0 0 840n 0 840.5n {vdd})
REN  en_src en 50
VRNG range_src 0 PWL(0 0 1621n 0 1621.5n {vdd})
RRNG range_src range 50

* decision pattern 1 1 0 0, changing 2.5 ns after the falling clock edge
VD   d_src 0 PULSE(0 {vdd} {period/2+12.5n} 0.5n 0.5n {2*period-0.5n} {4*period})
RD   d_src d 50

* ------------------------------------------------------------------------------
* Clock generator and its loads
* ------------------------------------------------------------------------------

* complement nets carry a leading b, so the edge loop below can pair them
XDUT clk en range d p1 bp1 p1e bp1e p2 bp2 p2e bp2e p1l bp1l p2l bp2l
+ p1ew bp1ew dp bdp dn bdn en1 ben1 en2 ben2 strobe rst brst pk2 bpk2
+ sr bsr dout wd bwd vddc 0 clkgen

* main and early phases
CP1   p1   0 0.4p
CP1B  bp1  0 0.4p
CP1E  p1e  0 0.4p
CP1EB bp1e 0 0.4p
CP2   p2   0 0.4p
CP2B  bp2  0 0.4p
CP2E  p2e  0 0.4p
CP2EB bp2e 0 0.4p

* range gating and DAC selects
CP1L  p1l   0 0.15p
CP1LB bp1l  0 0.15p
CP2L  p2l   0 0.15p
CP2LB bp2l  0 0.15p
CP1W  p1ew  0 0.15p
CP1WB bp1ew 0 0.15p
CDP   dp    0 0.15p
CDPB  bdp   0 0.15p
CDN   dn    0 0.15p
CDNB  bdn   0 0.15p

* EN1 and EN1B carry int1's load, the gates of SVMA1 (XM6, XM24 and XM26 on
* EN1, 4 um in all, XM7 and XM23 on EN1B, 2 um, all 0.13 um long) and the
* 20 fF wires of ganvar_core. Behind 0.1 pF the bench filtered a full-swing
* EN1 pulse at the end of reset to 0.003 VDD.
XLEN1  0 en1  0 0 sg13_lv_nmos w=4u l=0.13u
XLEN1B 0 ben1 0 0 sg13_lv_nmos w=2u l=0.13u
XWEN1  en1  0 cparasitic c=20f
XWEN1B ben1 0 cparasitic c=20f

* second amplifier tail, parking, summer reset, plate reset
CEN2  en2  0 0.1p
CEN2B ben2 0 0.1p
CPK2  pk2  0 0.1p
CPK2B bpk2 0 0.1p
CSR   sr   0 0.1p
CSRB  bsr  0 0.1p
CRST  rst  0 0.1p
CRSTB brst 0 0.1p
CDOUT dout 0 50f

* comparator on the strobe line, inputs parked near VCM
XWST strobe 0 cparasitic c=10f
XQ   qp qn strobe qd qdb vdda 0 quant
VQP  qp_src 0 {vdd/2+2m}
VQN  qn_src 0 {vdd/2-2m}
RQP  qp_src qp 1k
RQN  qn_src qn 1k
CQP  qp 0 1.2p
CQN  qn 0 1.2p

.options method=gear reltol=1e-4
.save v(vddc) v(p1) v(bp1) v(p1e) v(bp1e) v(p2) v(bp2) v(p2e) v(bp2e)
+ v(p1l) v(bp1l) v(p2l) v(bp2l) v(p1ew) v(bp1ew)
+ v(dp) v(bdp) v(dn) v(bdn) v(en1) v(ben1) v(en2) v(ben2)
+ v(pk2) v(bpk2) v(sr) v(bsr) v(rst) v(brst) v(strobe) v(dout) i(VDDC)

.control
tran 20p 2.78u 0 2n
let per = 195.3125e-9
meas tran supply find v(vddc) at=2.7u
let vmid = supply/2
let vlow = 0.1*supply
let vhigh = 0.9*supply

* ------------------------------------------------------------------------------
* Reset state, clock edges 2 to 5
* ------------------------------------------------------------------------------

let tr0 = 2*per + 10e-9
let tr1 = 5*per + 5e-9
meas tran rst_rst  min v(rst)    from=$&tr0 to=$&tr1
meas tran rst_pk2  min v(pk2)    from=$&tr0 to=$&tr1
meas tran rst_sr   min v(sr)     from=$&tr0 to=$&tr1
meas tran rst_p1   max v(p1)     from=$&tr0 to=$&tr1
meas tran rst_p1e  max v(p1e)    from=$&tr0 to=$&tr1
meas tran rst_p2   max v(p2)     from=$&tr0 to=$&tr1
meas tran rst_p2e  max v(p2e)    from=$&tr0 to=$&tr1
meas tran rst_p1l  max v(p1l)    from=$&tr0 to=$&tr1
meas tran rst_p2l  max v(p2l)    from=$&tr0 to=$&tr1
meas tran rst_str  max v(strobe) from=$&tr0 to=$&tr1
meas tran rst_en1  max v(en1)    from=$&tr0 to=$&tr1
meas tran rst_en2  max v(en2)    from=$&tr0 to=$&tr1
meas tran rst_dp   max v(dp)     from=$&tr0 to=$&tr1
meas tran rst_dn   max v(dn)     from=$&tr0 to=$&tr1
meas tran rst_dout max v(dout)   from=$&tr0 to=$&tr1
let rst_high = (rst_rst gt vhigh) * (rst_pk2 gt vhigh) * (rst_sr gt vhigh)
let rst_low1 = (rst_p1 lt vlow) * (rst_p1e lt vlow) * (rst_p2 lt vlow) * (rst_p2e lt vlow)
let rst_low2 = (rst_p1l lt vlow) * (rst_p2l lt vlow) * (rst_str lt vlow) * (rst_en1 lt vlow)
let rst_low3 = (rst_en2 lt vlow) * (rst_dp lt vlow) * (rst_dn lt vlow) * (rst_dout lt vlow)
let rst_all = rst_high * rst_low1 * rst_low2 * rst_low3
echo "rst_ok = $&rst_all"

* The first P1 after EN must be as long as the later ones, so every array
* unit samples afresh.
let tf0 = 5*per + 5e-9
let tf1 = 7*per + 5e-9
meas tran f_p1_r  when v(p1)=$&vmid rise=1 td=$&tf0
meas tran f_p1_f  when v(p1)=$&vmid fall=1 td=$&tf0
meas tran l_p1_r  when v(p1)=$&vmid rise=1 td=$&tf1
meas tran l_p1_f  when v(p1)=$&vmid fall=1 td=$&tf1
let first_short = ((l_p1_f - l_p1_r) - (f_p1_f - f_p1_r))*1e9
echo "first_p1_short_ns = $&first_short"

* EN1 must stay low from the edge that takes EN until the first P1 ends.
let ten = 5*per + 10e-9
meas tran first_en1 max v(en1) from=$&ten to=$&f_p1_f
let first_en1_vdd = first_en1/supply
echo "first_en1_peak_vdd = $&first_en1_vdd"

* ------------------------------------------------------------------------------
* Phase timing, periods 5 to 13
* ------------------------------------------------------------------------------

* Every crossing is searched from the middle of a phase, so each measure finds
* the next edge of its own period.
let gap_lo = 1
let gap_hi = 0
let early_lo = 1
let lead1 = 1
let lead2 = 1
let lag1_lo = 1
let lag1_hi = 0
let lag2_lo = 1
let lag2_hi = 0
let on1_lo = 1
let on2_lo = 1
let str_rise_hi = 0
let str_fall_hi = 0
let str_fall_lo = 1
let decide_lo = 1
let k = 5
while k lt 14
  let t1 = k*per + 10e-9 + per/4
  let t2 = k*per + 10e-9 + 3*per/4
  meas tran x_p1e_f when v(p1e)=$&vmid    fall=1 td=$&t1
  meas tran x_p1_f  when v(p1)=$&vmid     fall=1 td=$&t1
  meas tran x_p2_r  when v(p2)=$&vmid     rise=1 td=$&t1
  meas tran x_p2e_r when v(p2e)=$&vmid    rise=1 td=$&t1
  meas tran x_en2_f when v(en2)=$&vmid    fall=1 td=$&t1
  meas tran x_en1_r when v(en1)=$&vmid    rise=1 td=$&t1
  meas tran x_st_r  when v(strobe)=$&vmid rise=1 td=$&t1
  meas tran x_p2e_f when v(p2e)=$&vmid    fall=1 td=$&t2
  meas tran x_p2_f  when v(p2)=$&vmid     fall=1 td=$&t2
  meas tran x_p1_r  when v(p1)=$&vmid     rise=1 td=$&t2
  meas tran x_p1e_r when v(p1e)=$&vmid    rise=1 td=$&t2
  meas tran x_en1_f when v(en1)=$&vmid    fall=1 td=$&t2
  meas tran x_en2_r when v(en2)=$&vmid    rise=1 td=$&t2
  meas tran x_st_f  when v(strobe)=$&vmid fall=1 td=$&t2
  let gap_lo = min(gap_lo, min(x_p2_r - x_p1_f, x_p1_r - x_p2_f))
  let gap_hi = max(gap_hi, max(x_p2_r - x_p1_f, x_p1_r - x_p2_f))
  let early_lo = min(early_lo, min(x_p2e_r - x_p1_f, x_p1e_r - x_p2_f))
  let lead1 = min(lead1, x_p1_f - x_p1e_f)
  let lead2 = min(lead2, x_p2_f - x_p2e_f)
  let lag1_lo = min(lag1_lo, x_en1_f - x_p2_f)
  let lag1_hi = max(lag1_hi, x_en1_f - x_p2_f)
  let lag2_lo = min(lag2_lo, x_en2_f - x_p1_f)
  let lag2_hi = max(lag2_hi, x_en2_f - x_p1_f)
  let on1_lo = min(on1_lo, x_en1_r - x_p1_f)
  let on2_lo = min(on2_lo, x_en2_r - x_p2_f)
  let str_rise_hi = max(str_rise_hi, abs(x_st_r - x_p1e_f))
  let str_fall_hi = max(str_fall_hi, x_st_f - x_p2_f)
  let str_fall_lo = min(str_fall_lo, x_st_f - x_p2_f)
  let decide_lo = min(decide_lo, x_p2_r - x_st_r)
  let k = k + 1
end
let gap_min = gap_lo*1e9
let gap_max = gap_hi*1e9
let early_min = early_lo*1e9
let p1e_lead = lead1*1e9
let p2e_lead = lead2*1e9
let en1_lag = lag1_hi*1e9
let en2_lag = lag2_hi*1e9
let en1_lag_lo = lag1_lo*1e9
let en2_lag_lo = lag2_lo*1e9
let en1_on = on1_lo*1e9
let en2_on = on2_lo*1e9
let str_rise = str_rise_hi*1e9
let str_fall_late = str_fall_hi*1e9
let str_fall_early = str_fall_lo*1e9
let decide = decide_lo*1e9
echo "gap_min_ns = $&gap_min"
echo "gap_max_ns = $&gap_max"
echo "gap_early_min_ns = $&early_min"
echo "p1e_lead_ns = $&p1e_lead"
echo "p2e_lead_ns = $&p2e_lead"
echo "en1_lag_ns = $&en1_lag"
echo "en2_lag_ns = $&en2_lag"
echo "en1_lag_min_ns = $&en1_lag_lo"
echo "en2_lag_min_ns = $&en2_lag_lo"
echo "en1_after_p1_ns = $&en1_on"
echo "en2_after_p2_ns = $&en2_on"
echo "strobe_rise_skew_ns = $&str_rise"
echo "strobe_fall_min_ns = $&str_fall_early"
echo "strobe_fall_max_ns = $&str_fall_late"
echo "strobe_to_p2_ns = $&decide"

* ------------------------------------------------------------------------------
* Range-gated phases, periods 10 to 13
* ------------------------------------------------------------------------------

* RL is high here. The gaps are those between switches that share a plate:
* P1L and P2 on the bottom plates of units B to D, P1EW and P2L on their top
* plates, P1L and P2L across the array.
let rgap_lo = 1
let ew_lead = 1
let sr_lead = 1
let k = 10
while k lt 14
  let t1 = k*per + 10e-9 + per/4
  let t2 = k*per + 10e-9 + 3*per/4
  meas tran g_p1ew_f when v(p1ew)=$&vmid fall=1 td=$&t1
  meas tran g_p1l_f  when v(p1l)=$&vmid  fall=1 td=$&t1
  meas tran g_p2_r   when v(p2)=$&vmid   rise=1 td=$&t1
  meas tran g_p2l_r  when v(p2l)=$&vmid  rise=1 td=$&t1
  meas tran g_sr_f   when v(sr)=$&vmid   fall=1 td=$&t2
  meas tran g_p2_f   when v(p2)=$&vmid   fall=1 td=$&t2
  meas tran g_p2l_f  when v(p2l)=$&vmid  fall=1 td=$&t2
  meas tran g_p1l_r  when v(p1l)=$&vmid  rise=1 td=$&t2
  meas tran g_p1ew_r when v(p1ew)=$&vmid rise=1 td=$&t2
  let rgap_lo = min(rgap_lo, min(g_p2_r - g_p1l_f, g_p1l_r - g_p2_f))
  let rgap_lo = min(rgap_lo, min(g_p2l_r - g_p1ew_f, g_p1ew_r - g_p2l_f))
  let rgap_lo = min(rgap_lo, min(g_p2l_r - g_p1l_f, g_p1l_r - g_p2l_f))
  let ew_lead = min(ew_lead, g_p1l_f - g_p1ew_f)
  let sr_lead = min(sr_lead, g_p2_f - g_sr_f)
  let k = k + 1
end
let range_gap_min = rgap_lo*1e9
let p1ew_lead = ew_lead*1e9
let sr_lead_ns = sr_lead*1e9
echo "range_gap_min_ns = $&range_gap_min"
echo "p1ew_lead_ns = $&p1ew_lead"
echo "sr_lead_ns = $&sr_lead_ns"

* RANGE rises in period 8 and is taken at edge 9. RL must change in the gap
* after P2, so P1EW falls inside that gap, the next P1L pulse is as long
* as P1, and neither P1L nor P2L pulses before.
let t8 = 8*per + 10e-9
let t9 = 9*per + 10e-9
let t9m = 9*per + 10e-9 - per/4
let t9p = 9*per + 10e-9 + per/4
meas tran s_p1l_pre max v(p1l) from=$&t8 to=$&t9
meas tran s_p2l_pre max v(p2l) from=$&t8 to=$&t9p
meas tran s_p2_f   when v(p2)=$&vmid   fall=1 td=$&t9m
meas tran s_p1_r   when v(p1)=$&vmid   rise=1 td=$&t9
meas tran s_p1_f   when v(p1)=$&vmid   fall=1 td=$&t9
meas tran s_p1ew_f when v(p1ew)=$&vmid fall=1 td=$&t9m
meas tran s_p1l_r  when v(p1l)=$&vmid  rise=1 td=$&t9
meas tran s_p1l_f  when v(p1l)=$&vmid  fall=1 td=$&t9
let step_in_gap = (s_p1ew_f gt s_p2_f) * (s_p1ew_f lt s_p1_r)
let step_width = abs((s_p1l_f - s_p1l_r) - (s_p1_f - s_p1_r)) lt 0.5e-9
let step_quiet = (s_p1l_pre lt vlow) * (s_p2l_pre lt vlow)
let range_step = step_in_gap * step_width * step_quiet
echo "range_step_ok = $&range_step"

* ------------------------------------------------------------------------------
* Edges and complement skew, period 10 onward
* ------------------------------------------------------------------------------

* Output and complement cross mid-rail within the skew; edges are 10 to 90 %.
let tw = 10*per + 10e-9
let skew_hi = 0
let edge_hi = 0
foreach sig p1 p1e p2 p2e p1l p2l p1ew dp dn en1 en2 pk2 sr
  meas tran s_r  when v($sig)=$&vmid  rise=1 td=$&tw
  meas tran s_f  when v($sig)=$&vmid  fall=1 td=$&tw
  meas tran sb_f when v(b$sig)=$&vmid fall=1 td=$&tw
  meas tran sb_r when v(b$sig)=$&vmid rise=1 td=$&tw
  let skew = max(abs(s_r - sb_f), abs(s_f - sb_r))*1e9
  echo "skew_ns_$sig = $&skew"
  let skew_hi = max(skew_hi, skew)
  meas tran e_r  trig v($sig)  val=$&vlow  rise=1 td=$&tw targ v($sig)  val=$&vhigh rise=1 td=$&tw
  meas tran e_f  trig v($sig)  val=$&vhigh fall=1 td=$&tw targ v($sig)  val=$&vlow  fall=1 td=$&tw
  meas tran eb_r trig v(b$sig) val=$&vlow  rise=1 td=$&tw targ v(b$sig) val=$&vhigh rise=1 td=$&tw
  meas tran eb_f trig v(b$sig) val=$&vhigh fall=1 td=$&tw targ v(b$sig) val=$&vlow  fall=1 td=$&tw
  let edge = max(max(e_r, e_f), max(eb_r, eb_f))*1e9
  echo "edge_ns_$sig = $&edge"
  let edge_hi = max(edge_hi, edge)
end
meas tran st_er trig v(strobe) val=$&vlow  rise=1 td=$&tw targ v(strobe) val=$&vhigh rise=1 td=$&tw
meas tran st_ef trig v(strobe) val=$&vhigh fall=1 td=$&tw targ v(strobe) val=$&vlow  fall=1 td=$&tw
let edge_strobe = max(st_er, st_ef)*1e9
echo "edge_ns_strobe = $&edge_strobe"
echo "skew_max_ns = $&skew_hi"
echo "edge_max_ns = $&edge_hi"

* ------------------------------------------------------------------------------
* Supply current over whole periods
* ------------------------------------------------------------------------------

* wide range in periods 6 to 8, low range from period 10
let ta = 6*per + 10e-9
let tb = 9*per + 10e-9
let tc = 10*per + 10e-9
let td = 14*per + 10e-9
meas tran i_all  avg i(VDDC) from=$&ta to=$&td
meas tran i_wide avg i(VDDC) from=$&ta to=$&tb
meas tran i_low  avg i(VDDC) from=$&tc to=$&td
let idd = -i_all*1e6
let idd_wide = -i_wide*1e6
let idd_low = -i_low*1e6
echo "idd_ua = $&idd"
echo "idd_wide_ua = $&idd_wide"
echo "idd_low_ua = $&idd_low"
rusage totalcputime traniter tranpoints
.endc

.end
