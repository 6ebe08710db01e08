* midrail: the mid rail and its VINOK detector over a slow VIN cycle (design
* review L9, F5), with the die decoupling beside it, as in the converter.
* VIN through 0.1 ohm and 0.5 nH; VCTL through 1 ohm. Sequence:
*   0 - 0.5 us      VIN 0 -> 0.8 V (under every rising trip)
*   0.5 us - t1     VIN 0.8 V -> vin at 0.1 V/us: VINOK's rising trip
*   t1 - t1+2 us    VIN at vin, no load: quiescent currents, VMID's DC offset
*   t1+2 - t1+4 us  VMID loaded as in the unit deck (bridge stand-in, 25 pC in
*                   at each high-side turn-on, 21 pC out 22.5 ns later: an
*                   80 uA average sink at 20 MHz): VMID offset, ripple
*   t1+4 - t1+6 us  30 uA drawn from VMID (DC): in the converter the mid rail
*                   sources about 21 uA at tt (loss table, benches/loss.sp)
*   t1+6 - t2       load off, VIN vin -> 0.6 V at 0.1 V/us: VINOK's falling trip
*   t2 - t2+1 us    VIN back to vin in 1 us (VINOK rises again)
*   t3 = t2+2 us    VIN drops to 0.5 V in 10 ns: VINOK's delay (the filter)
* Figures (schematic):
*   vinok_rise_vin   VIN when VINOK rises (half of VCTL), ramp 0.1 V/us
*   vinok_fall_vin   VIN when VINOK falls on the down ramp
*   hyst_v           static hysteresis in VIN: the comparator's own trips
*                    (node NS at half of VCTL) up and down, so the filter's
*                    delay on the ramp (about 10 mV of VIN) is not counted
*   fall_filter_ns   from VIN crossing the static falling trip in the fast
*                    drop until VINOK falls
*   vmid_offset_pct, vmid_offset_load_pct, vmid_offset_source_pct   VMID
*                    against VIN/2: no load, at the 80 uA sink, at the 30 uA
*                    source; vmid_ripple_mv under the sink
*   i_vin_ua, i_vctl_ua   quiescent currents, no load, VINOK high
*   lv_max_v, lv_steady_max_v   largest terminal-pair voltage of the VINOK
*                    detector's lv devices, whole run and VIN dwelling at vin
.param vin=2.2
.param t1={0.5e-6 + (vin-0.8)*10e-6}
.param tl0={t1 + 2e-6}
.param tl1={t1 + 4e-6}
.param ts1={tl1 + 2e-6}
.param t2={ts1 + (vin-0.6)*10e-6}
.param t3={t2 + 2e-6}
.csparam vdd_c={vdd}
.csparam t1_c={t1}
.csparam tl0_c={tl0}
.csparam tl1_c={tl1}
.csparam ts1_c={ts1}
.csparam t2_c={t2}
.csparam t3_c={t3}

VS vin_s 0 PWL(0 0 0.5e-6 0.8 {t1} {vin} {ts1} {vin} {t2} 0.6 {t2+1e-6} {vin}
+ {t3} {vin} {t3+10e-9} 0.5 {t3+1e-6} 0.5)
RS vin_s vin_r 0.1
LS vin_r VIN 0.5n
VC vctl_s 0 {vdd}
RC vctl_s VCTL 1
XM VIN VMID VINOK VCTL 0 midrail
XD VIN 0 VCTL decap
* bridge stand-in: 40 high-side turn-ons (2 us at 20 MHz) from tl0
IQ1 0 VMID PULSE(0 25m {tl0} 0.2n 0.2n 0.8n 50n 40)
IQ2 VMID 0 PULSE(0 21m {tl0+22.5e-9} 0.2n 0.2n 0.8n 50n 40)
* 30 uA drawn from VMID from tl1 to ts1 (0.1 us edges)
ISRC VMID 0 PWL(0 0 {tl1} 0 {tl1+0.1e-6} 30u {ts1-0.1e-6} 30u {ts1} 0)
* VINOK load: a few standard-cell inputs of the controller
CL VINOK 0 10f
.tran 2n {t3+1e-6} 0 20n
.control
set num_threads=1
save v(VIN) v(VMID) v(VINOK) v(VCTL) v(XM.NS) v(XM.N1) v(XM.N2) v(XM.NSH) i(VS) i(VC)
run
let th = vdd_c/2
* rising trip: VINOK and the comparator node NS (falls as VIN rises)
meas tran t_ok_r when v(VINOK)=$&th rise=1
meas tran vinok_rise_vin find v(VIN) at=$&t_ok_r
meas tran t_ns_f when v(XM.NS)=$&th fall=1
meas tran ns_rise_vin find v(VIN) at=$&t_ns_f
* falling trip on the down ramp (after the load windows)
meas tran t_ok_f when v(VINOK)=$&th fall=1 from=$&ts1_c
meas tran vinok_fall_vin find v(VIN) at=$&t_ok_f
meas tran t_ns_r when v(XM.NS)=$&th rise=1 from=$&ts1_c
meas tran ns_fall_vin find v(VIN) at=$&t_ns_r
let hyst_v = ns_rise_vin - ns_fall_vin
echo "hyst_v = $&hyst_v"
let hyst_vmid_v = hyst_v/2
echo "hyst_vmid_v = $&hyst_vmid_v"
* quiescent and DC offset, last us of the unloaded dwell
let ta = tl0_c - 1e-6
meas tran vin_dc avg v(VIN) from=$&ta to=$&tl0_c
meas tran vmid_dc avg v(VMID) from=$&ta to=$&tl0_c
meas tran ivs avg i(VS) from=$&ta to=$&tl0_c
meas tran ivc avg i(VC) from=$&ta to=$&tl0_c
meas tran vinok_top min v(VINOK) from=$&ta to=$&tl0_c
let vmid_offset_pct = 100*(vmid_dc/(vin_dc/2) - 1)
echo "vmid_offset_pct = $&vmid_offset_pct"
let i_vin_ua = -ivs*1e6
let i_vctl_ua = -ivc*1e6
echo "i_vin_ua = $&i_vin_ua"
echo "i_vctl_ua = $&i_vctl_ua"
* loaded: last us of the load window (20 cycles)
let tb = tl1_c - 1e-6
meas tran vin_ld avg v(VIN) from=$&tb to=$&tl1_c
meas tran vmid_ld avg v(VMID) from=$&tb to=$&tl1_c
meas tran vmid_ld_pp pp v(VMID) from=$&tb to=$&tl1_c
let vmid_offset_load_pct = 100*(vmid_ld/(vin_ld/2) - 1)
echo "vmid_offset_load_pct = $&vmid_offset_load_pct"
let vmid_ripple_mv = vmid_ld_pp*1000
echo "vmid_ripple_mv = $&vmid_ripple_mv"
* sourcing: last us of the 30 uA window
let td = ts1_c - 1e-6
let te = ts1_c - 0.1e-6
meas tran vin_src avg v(VIN) from=$&td to=$&te
meas tran vmid_src avg v(VMID) from=$&td to=$&te
let vmid_offset_source_pct = 100*(vmid_src/(vin_src/2) - 1)
echo "vmid_offset_source_pct = $&vmid_offset_source_pct"
* the fast drop: VINOK high before it, then the delay from VIN crossing the
* static falling trip (ns_fall_vin) to VINOK falling
let tc = t3_c - 0.5e-6
meas tran vinok_pre_drop min v(VINOK) from=$&tc to=$&t3_c
let thf = ns_fall_vin
meas tran t_cross when v(VIN)=$&thf fall=1 from=$&t3_c
meas tran t_ok_drop when v(VINOK)=$&th fall=1 from=$&t3_c
let fall_filter_ns = (t_ok_drop - t_cross)*1e9
echo "fall_filter_ns = $&fall_filter_ns"
* thin-oxide stress of the detector's lv devices: largest |gs|, |gd| and |ds|
* over the whole run, and while VIN dwells at vin (0.2 us after t1 to ts1, and
* from 0.5 us after VIN is back at vin to t3)
let ground = 0*time
let xm.vss = ground
let xm.vctl = vctl
let xm.vinok = vinok
let tw0 = t1_c + 0.2e-6
let tw1 = t2_c + 1.5e-6
let wsteady = ((time gt tw0) * (time lt ts1_c)) + ((time gt tw1) * (time lt t3_c))
set lvmid = ( mpu ns vss vctl  mni1 n1 ns vss  mpi1 n1 ns vctl  mni2 n2 n1 vss  mpi2 n2 n1 vctl
+ mni3 vinok n2 vss  mpi3 vinok n2 vctl  mnh nsh n1 vss )
let lv_max_v = 0
let lv_steady_max_v = 0
let j = 0
foreach u $lvmid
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
    let vgs = abs(xm.{$ng} - xm.{$u})
    let vgd = abs(xm.{$ng} - xm.{$nd})
    let vds = abs(xm.{$nd} - xm.{$u})
    let v3 = (vgs + vgd + abs(vgs - vgd))/2
    let v3 = (v3 + vds + abs(v3 - vds))/2
    let mgs = vecmax(vgs)
    let mgd = vecmax(vgd)
    let mds = vecmax(vds)
    let mall = vecmax(v3)
    let mst = vecmax(v3*wsteady)
    echo "lv xm.{$dev}: gs $&mgs gd $&mgd ds $&mds steady $&mst V"
    if mall gt lv_max_v
      let lv_max_v = mall
    end
    if mst gt lv_steady_max_v
      let lv_steady_max_v = mst
    end
  end
  let j = j + 1
  if j = 4
    let j = 0
  end
end
echo "lv_max_v = $&lv_max_v"
echo "lv_steady_max_v = $&lv_steady_max_v"
.endc
.end
