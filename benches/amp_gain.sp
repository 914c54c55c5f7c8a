amp_gain: open-loop gain, transconductance and supply current of SVMA1 and SVMA2
* ==============================================================================
* amp_gain.sp   Amplifier open-loop gain and supply current
* ==============================================================================

* Each amplifier is held by a DC servo at a differential output of -0.7 V,
* 0 or +0.7 V (+/-0.35 V per side) with its inputs centred on VCMI. The servo
* reaches the input through 1e12 H, so the AC drive through 1 F alone sets
* the small-signal input. Its output is bounded to 50 mV, because an
* unbounded servo let the operating point settle with the inputs at tens of
* volts. The gain is read at 1 kHz, far below the output pole. Gm is the
* differential output current per differential input with the outputs
* shorted to AC ground, which is the half-circuit Gm of the settling budget.
* The swing sweep then takes the targets out to +/-1.6 V in 0.1 V steps,
* beyond the rails at 1.32 V, so that every corner ends below 20 dB.

* ------------------------------------------------------------------------------
* Supplies and bench sources
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VDDB   vddb   0      {vdd}
VDD1   vdd1   0      {vdd}
VDD2   vdd2   0      {vdd}
VSS    vss    0      0
VCMS   vcm_s  0      {vdd/2}
RCM    vcm_s  vcm    50
IBIAS  vddb   ibias  10u
VONS   on_s   0      {vdd}
RON    on_s   hi     50
VOFFS  off_s  0      0
ROFF   off_s  lo     50

XBIAS  ibias  vbn    vbp    vcmi   vddb   vss    bias

* ------------------------------------------------------------------------------
* SVMA1
* ------------------------------------------------------------------------------

XA1    ip1    in1    op1    on1    hi     lo     vbn    vbp    vcm    vdd1   vss    svma1
VOD1   tgt1   0      0
ESV1   sv1    0      vol='0.05*tanh(20*(v(tgt1)-v(op1)+v(on1)))'
LSV1   sv1    vid1   1e12
VAC1   ac1    0      dc 0 ac 0
CAC1   ac1    vid1   1
EIP1   ip1    0      vol='v(vcmi)+0.5*v(vid1)'
EIN1   in1    0      vol='v(vcmi)-0.5*v(vid1)'
ECM1   cm1    0      vol='v(vbn)+0.5*(v(op1)+v(on1))-v(vcm)'
RCM1   xa1.cmfb lcm1 1meg
LCM1   lcm1   cm1    1e12
VSP1   op1    sp1    0
CSP1   sp1    0      1e-18
VSN1   on1    sn1    0
CSN1   sn1    0      1e-18

* ------------------------------------------------------------------------------
* SVMA2
* ------------------------------------------------------------------------------

XA2    ip2    in2    op2    on2    hi     lo     vbn    vbp    vcm    vdd2   vss    svma2
VOD2   tgt2   0      0
ESV2   sv2    0      vol='0.05*tanh(20*(v(tgt2)-v(op2)+v(on2)))'
LSV2   sv2    vid2   1e12
VAC2   ac2    0      dc 0 ac 0
CAC2   ac2    vid2   1
EIP2   ip2    0      vol='v(vcmi)+0.5*v(vid2)'
EIN2   in2    0      vol='v(vcmi)-0.5*v(vid2)'
ECM2   cm2    0      vol='v(vbn)+0.5*(v(op2)+v(on2))-v(vcm)'
RCM2   xa2.cmfb lcm2 1meg
LCM2   lcm2   cm2    1e12
VSP2   op2    sp2    0
CSP2   sp2    0      1e-18
VSN2   on2    sn2    0
CSN2   sn2    0      1e-18

.control
save all

* ------------------------------------------------------------------------------
* Supply currents at zero output
* ------------------------------------------------------------------------------

op
let vcmi_v = v(vcmi)
let idd_on_amp1_ua = -1e6*i(vdd1)
let idd_on_amp2_ua = -1e6*i(vdd2)
let idd_bias_ua = -1e6*i(vddb)
echo "vcmi_v = $&vcmi_v"
echo "idd_on_amp1_ua = $&idd_on_amp1_ua"
echo "idd_on_amp2_ua = $&idd_on_amp2_ua"
echo "idd_bias_ua = $&idd_bias_ua"

* ------------------------------------------------------------------------------
* Transconductance, outputs shorted
* ------------------------------------------------------------------------------

alter csp1 = 1
alter csn1 = 1
alter @vac1[acmag] = 1
ac lin 1 1k 1k
let gm_amp1_ms = 1e3*real((i(vsp1)-i(vsn1))/(v(ip1)-v(in1)))
echo "gm_amp1_ms = $&gm_amp1_ms"
alter csp1 = 1e-18
alter csn1 = 1e-18
alter @vac1[acmag] = 0
alter csp2 = 1
alter csn2 = 1
alter @vac2[acmag] = 1
ac lin 1 1k 1k
let gm_amp2_ms = 1e3*real((i(vsp2)-i(vsn2))/(v(ip2)-v(in2)))
alter csp2 = 1e-18
alter csn2 = 1e-18
echo "gm_amp2_ms = $&gm_amp2_ms"

* ------------------------------------------------------------------------------
* Gain at the swing edges and at zero
* ------------------------------------------------------------------------------

set worst1 = 1000
set worst2 = 1000
foreach target -0.7 0 0.7
  alter vod1 = $target
  alter vod2 = $target
  alter @vac1[acmag] = 1
  alter @vac2[acmag] = 1
  ac lin 1 1k 1k
  let g1 = db((v(op1)-v(on1))/(v(ip1)-v(in1)))
  let g2 = db((v(op2)-v(on2))/(v(ip2)-v(in2)))
  echo "gain at $target V: amp1 $&g1 dB, amp2 $&g2 dB"
  if g1 < $worst1
    set worst1 = "$&g1"
  end
  if g2 < $worst2
    set worst2 = "$&g2"
  end
end
echo "a0_amp1_db = $worst1"
echo "a0_amp2_db = $worst2"

* ------------------------------------------------------------------------------
* Swing
* ------------------------------------------------------------------------------

* The servo leaves the output short of its target where the gain is low, so
* each point counts at the output that its operating point reached. A sign's
* swing ends at the last point before the first one below 20 dB, and a sweep
* that never falls below 20 dB fails the run. Every plot is destroyed before
* each point, so an analysis that fails cannot leave the last point's vectors
* to be read again.
set swing1_pos = 0
set swing1_neg = 0
set swing2_pos = 0
set swing2_neg = 0
foreach sign 1 -1
  set open1 = 1
  set open2 = 1
  set reach1 = 0
  set reach2 = 0
  foreach size 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
    let target = $sign*$size
    set target_v = "$&target"
    alter vod1 = $target_v
    alter vod2 = $target_v
    destroy all
    op
    let out1 = abs(v(op1) - v(on1))
    let out2 = abs(v(op2) - v(on2))
    set out1_v = "$&out1"
    set out2_v = "$&out2"
    destroy all
    ac lin 1 1k 1k
    let g1 = db((v(op1)-v(on1))/(v(ip1)-v(in1)))
    let g2 = db((v(op2)-v(on2))/(v(ip2)-v(in2)))
    echo "swing at $target_v V: amp1 $out1_v V, $&g1 dB, amp2 $out2_v V, $&g2 dB"
    if $open1
      if g1 ge 20
        set reach1 = "$out1_v"
      else
        set open1 = 0
      end
    end
    if $open2
      if g2 ge 20
        set reach2 = "$out2_v"
      else
        set open2 = 0
      end
    end
  end
  if $open1 + $open2 > 0
    echo "error: gain still at least 20 dB at a target of $target_v V"
    quit 1
  end
  if $sign > 0
    set swing1_pos = "$reach1"
    set swing2_pos = "$reach2"
  else
    set swing1_neg = "$reach1"
    set swing2_neg = "$reach2"
  end
end
let swing_amp1 = min($swing1_pos, $swing1_neg)
let swing_amp2 = min($swing2_pos, $swing2_neg)
echo "swing, amp1: $swing1_pos V up, $swing1_neg V down, amp2: $swing2_pos V up, $swing2_neg V down"
echo "swing_amp1_v = $&swing_amp1"
echo "swing_amp2_v = $&swing_amp2"
.endc

.end
