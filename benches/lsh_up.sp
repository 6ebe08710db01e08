* lsh_up: both placements of the level shifter at the corner's VIN and VCTL,
* with VMID = VIN/2 behind 1 ohm and 400 pF (the mid rail's decoupling). No
* latch state is set: the latches start where the operating point leaves them.
* - off by level with IN low and no edge (L1): outputs at 40 ns;
* - delays of both edges (IN at half of VCTL to each output at half of its
*   domain), from the second pulse on; the path's dead time rests on them;
* - static current from VH with IN high and with IN low;
* - stress: the HS latch node A below VL in the set pulse, and the largest
*   voltage across the latch PMOS (VH - A);
* - every lv device's largest gate-source, gate-drain and drain-source
*   voltage, over the whole run and while steady (lv_max_v, lv_steady_max_v);
* - VCTL lost (design review L10): VCTL falls to 0 in 1 ns at 130 ns while
*   IN (from that VCTL) is high and the latches are on; time from VCTL at
*   half until OUTP says off (below the middle of its domain), for each
*   placement, and the outputs 40 ns later.
.param vin=2.2
.param vmid={vin/2}
.csparam vdd_c={vdd}
.csparam vin_c={vin}
VIN vin_s 0 {vin}
RIN vin_s VIN 0.1
VM vmid_s 0 {vmid}
RM vmid_s VMID 1
CM VMID 0 400p
VC vctl_s 0 {vdd}
RC vctl_s VCTL 1
* VCTL-domain input, 0.1 ns edges through 1 kohm (a deadtime output);
* low for the first 60 ns (level off state), then a 10 ns pulse every 30 ns
VPIN in_s 0 PULSE(0 {vdd} 60n 0.1n 0.1n 10n 30n)
RIN1 in_s IN 1k
* separate supply sources per placement to read each one's current
VHH VIN VHH 0
VHL VMID VHL 0
XLH IN HOP HON VHH VMID VCTL 0 lsh_up
XLL IN LOP LON VHL 0 VCTL 0 lsh_up
* loads: nol inputs (the wire is in the cell)
C1 HOP VMID 4f
C2 HON VMID 4f
C3 LOP 0 4f
C4 LON 0 4f
* VCTL lost: a second VCTL falls to 0 in 1 ns at 130 ns; IN2 follows it once
* high (a VCTL-domain output loses its supply with it)
VC2 vctl2_s 0 PWL(0 {vdd} 130n {vdd} 131n 0)
RC2 vctl2_s VCTL2 1
BIN2 in2_s 0 V = v(VCTL2) * (time > 105n ? 1 : 0)
RIN2 in2_s IN2 1k
CIN2 IN2 0 2f
VHZ VIN VHZ 0
VLZ VMID VLZ 0
XZH IN2 ZHOP ZHON VHZ VMID VCTL2 0 lsh_up
XZL IN2 ZLOP ZLON VLZ 0 VCTL2 0 lsh_up
C5 ZHOP VMID 4f
C6 ZHON VMID 4f
C7 ZLOP 0 4f
C8 ZLON 0 4f
.tran 5p 180n 0 20p
.control
set num_threads=1
run
let thc = vdd_c/2
let thh = 0.75*vin_c
let thl = 0.25*vin_c
let hopd = v(HOP) - v(VMID)
let honh = v(HON)
let zhopd = v(ZHOP) - v(VMID)
let zhond = v(ZHON) - v(VMID)
let a_hs = v(XLH.A) - v(VMID)
let vha = v(VHH) - v(XLH.A)
let vhb = v(VHH) - v(XLH.B)
* level off state from the operating point, no edge yet (40 ns)
meas tran hs_outp_off40 find hopd at=40n
meas tran ls_outp_off40 find v(LOP) at=40n
* delays, second pulse
meas tran hs_tpd_outp_rise trig v(IN) val=$&thc rise=2 targ v(HOP) val=$&thh rise=2
meas tran hs_tpd_outn_fall trig v(IN) val=$&thc rise=2 targ v(HON) val=$&thh fall=2
meas tran hs_tpd_outp_fall trig v(IN) val=$&thc fall=2 targ v(HOP) val=$&thh fall=2
meas tran hs_tpd_outn_rise trig v(IN) val=$&thc fall=2 targ v(HON) val=$&thh rise=2
meas tran ls_tpd_outp_rise trig v(IN) val=$&thc rise=2 targ v(LOP) val=$&thl rise=2
meas tran ls_tpd_outn_fall trig v(IN) val=$&thc rise=2 targ v(LON) val=$&thl fall=2
meas tran ls_tpd_outp_fall trig v(IN) val=$&thc fall=2 targ v(LOP) val=$&thl fall=2
meas tran ls_tpd_outn_rise trig v(IN) val=$&thc fall=2 targ v(LON) val=$&thl rise=2
* static current from VH: on (IN high) and off (IN low), quiet windows
meas tran hs_ivh_on avg i(VHH) from=97n to=99n
meas tran hs_ivh_off avg i(VHH) from=40n to=58n
meas tran ls_ivh_on avg i(VHL) from=97n to=99n
meas tran ls_ivh_off avg i(VHL) from=40n to=58n
* latch nodes of the HS placement, set and reset pulses included
meas tran hs_a_below_vl min a_hs from=61n to=125n
meas tran hs_vh_minus_a max vha from=61n to=125n
meas tran hs_vh_minus_b max vhb from=61n to=125n
meas tran ls_a_below_vl min v(XLL.A) from=61n to=125n
* VCTL lost while on
meas tran z_hs_on_before find zhopd at=129n
meas tran z_ls_on_before find v(ZLOP) at=129n
meas tran z_hs_t_off trig v(VCTL2) val=$&thc fall=1 targ v(ZHOP) val=$&thh fall=1
meas tran z_ls_t_off trig v(VCTL2) val=$&thc fall=1 targ v(ZLOP) val=$&thl fall=1
meas tran z_hs_outp_end find zhopd at=175n
meas tran z_hs_outn_end find zhond at=175n
meas tran z_ls_outp_end find v(ZLOP) at=175n
meas tran z_ls_outn_end find v(ZLON) at=175n
meas tran z_hs_ivh avg i(VHZ) from=170n to=180n
let hs_on_ua = hs_ivh_on*1e6
let ls_on_ua = ls_ivh_on*1e6
let hs_off_na = hs_ivh_off*1e9
echo "hs_on_ua = $&hs_on_ua"
echo "ls_on_ua = $&ls_on_ua"
echo "hs_off_na = $&hs_off_na"
* max(a, b) as (a + b + |a - b|)/2 (the control language has no two-argument max)
let t1 = (hs_tpd_outp_rise + hs_tpd_outn_fall + abs(hs_tpd_outp_rise - hs_tpd_outn_fall))/2
let t2 = (hs_tpd_outp_fall + hs_tpd_outn_rise + abs(hs_tpd_outp_fall - hs_tpd_outn_rise))/2
let t3 = (ls_tpd_outp_rise + ls_tpd_outn_fall + abs(ls_tpd_outp_rise - ls_tpd_outn_fall))/2
let t4 = (ls_tpd_outp_fall + ls_tpd_outn_rise + abs(ls_tpd_outp_fall - ls_tpd_outn_rise))/2
let t12 = (t1 + t2 + abs(t1 - t2))/2
let t34 = (t3 + t4 + abs(t3 - t4))/2
let tpd_max_ns = 1e9*(t12 + t34 + abs(t12 - t34))/2
echo "tpd_max_ns = $&tpd_max_ns"
let vctl_loss_off_ns = 1e9*(z_hs_t_off + z_ls_t_off + abs(z_hs_t_off - z_ls_t_off))/2
echo "vctl_loss_off_ns = $&vctl_loss_off_ns"
let latch_pmos_max_v = (hs_vh_minus_a + hs_vh_minus_b + abs(hs_vh_minus_a - hs_vh_minus_b))/2
echo "latch_pmos_max_v = $&latch_pmos_max_v"
* thin-oxide stress of every lv device, both placements and their VCTL-lost
* copies: largest |gs|, |gd| and |ds| over the whole run, the operating point
* included, and the largest of the three while steady. Steady means from
* 40 ns (after the level off state) on, except the 5 ns after each IN edge
* (set and reset pulses, N's recovery); for the VCTL-lost copies except the
* 5 ns after IN2 rises (105 ns) and 130-150 ns (VCTL falling, the off force)
let ground = 0*time
let wrun = time gt 40n
foreach e 60 70.1 90 100.1 120 130.1 150 160.1
  let wrun = wrun * ((time lt {$e}n) + (time gt {$e}n + 5n))
end
let wlost = (time gt 40n) * ((time lt 105n) + (time gt 110n)) * ((time lt 130n) + (time gt 150n))
* placement: instance, VH, VL, IN, VCTL, OUTP, OUTN, steady window
set placements = ( xlh vhh vmid in vctl hop hon wrun  xzh vhz vmid in2 vctl2 zhop zhon wlost
+ xll vhl ground in vctl lop lon wrun  xzl vlz ground in2 vctl2 zlop zlon wlost )
* lv devices as drawn: name, drain, gate, source
set lvdev = ( mni1 inb in vss  mpi1 inb in vctl  mntg int vctl in  mptg int vss in
+ mnd1 g1 inb vss  mpd1 g1 inb vctl  mnd2 g2 g1 vss  mpd2 g2 g1 vctl
+ mnd3 g3 g2 vss  mpd3 g3 g2 vctl  mnd4 g4 g3 vss  mpd4 g4 g3 vctl
+ mps0 s_s0 inb vctl  mns0 setp inb vss  mps1 setp g3 s_s0  mns1 setp g3 vss
+ mpr0 r_s0 int vctl  mnr0 rstp int vss  mpr1 rstp g4 r_s0  mnr1 rstp g4 vss
+ mpa a b vh  mna a b vl  mpb b a vh  mnb b a vl  mca vl vl a  mcb vl vl b
+ mnf b f vl  mnop outp a vl  mpop outp a vh  mnon outn b vl  mpon outn b vh
+ mny f m vl  mpy f m vh  mpp p p vh  mpe m p vh  mpeb b p vh
+ mpq q q vh  mpqa a q vh  mppr p outn vh  mpqr q outp vh )
let lv_max_v = 0
let lv_steady_max_v = 0
set lv_worst = none
set lv_steady_worst = none
let k = 0
foreach t $placements
  if k = 0
    set pl = $t
    foreach nd inb int g1 g2 g3 g4 s_s0 setp r_s0 rstp a b n m f p q
      let n_{$nd} = {$pl}.{$nd}
    end
    let n_vss = ground
  end
  if k = 1
    let n_vh = {$t}
  end
  if k = 2
    let n_vl = {$t}
  end
  if k = 3
    let n_in = {$t}
  end
  if k = 4
    let n_vctl = {$t}
  end
  if k = 5
    let n_outp = {$t}
  end
  if k = 6
    let n_outn = {$t}
  end
  if k = 7
    let wst = {$t}
    let j = 0
    foreach u $lvdev
      if j = 0
        set dev = $u
      end
      if j = 1
        set nd = $u
      end
      if j = 2
        set ng = $u
      end
      if j = 3
        let vgs = abs(n_{$ng} - n_{$u})
        let vgd = abs(n_{$ng} - n_{$nd})
        let vds = abs(n_{$nd} - n_{$u})
        let mgs = vecmax(vgs)
        let mgd = vecmax(vgd)
        let mds = vecmax(vds)
        let v3 = (vgs + vgd + abs(vgs - vgd))/2
        let v3 = (v3 + vds + abs(v3 - vds))/2
        let mall = vecmax(v3)
        let mst = vecmax(v3*wst)
        echo "lv {$pl}.{$dev}: gs $&mgs gd $&mgd ds $&mds steady $&mst V"
        if mall > lv_max_v
          let lv_max_v = mall
          set lv_worst = {$pl}.{$dev}
        end
        if mst > lv_steady_max_v
          let lv_steady_max_v = mst
          set lv_steady_worst = {$pl}.{$dev}
        end
      end
      let j = j + 1
      if j = 4
        let j = 0
      end
    end
  end
  let k = k + 1
  if k = 8
    let k = 0
  end
end
echo "lv largest: $lv_worst; steady: $lv_steady_worst"
echo "lv_max_v = $&lv_max_v"
echo "lv_steady_max_v = $&lv_steady_max_v"
.endc
.end
