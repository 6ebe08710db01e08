* midrail_tb: VMID DC level, ripple under the bridge charge, VINOK threshold, VIN quiescent current, at tt
.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../xschem/midrail.spice
.include ../../xschem/decap.spice
.param vin=2.2 vctl=1.2
.temp 27
.option method=gear reltol=1e-4
* VIN: slow ramp 0 -> vin over 20 us (VINOK threshold), through 0.1 ohm and 0.5 nH
VS vin_s 0 PWL(0 0 1u 0 21u {vin})
RS vin_s vin_r 0.1
LS vin_r VIN 0.5n
VC vctl_s 0 {vctl}
RC vctl_s VCTL 1
XM VIN VMID VINOK VCTL 0 midrail
* the die decoupling beside the bridge, as in the converter
XD VIN 0 VCTL decap
* stand-in for the bridge: 25 pC into VMID at each high-side turn-on (25 mA for 1 ns),
* 21 pC back at turn-off 22.5 ns later: net 4 pC a cycle = 80 uA average sink at 20 MHz
IQ1 0 VMID PULSE(0 25m 30u 0.2n 0.2n 0.8n 50n)
IQ2 VMID 0 PULSE(0 21m 30.0225u 0.2n 0.2n 0.8n 50n)
* VINOK load: a few standard-cell inputs
CL VINOK 0 10f
.tran 0.2n 36u 0 2n
.control
set num_threads=1
run
meas tran vinok_at_vin0 FIND v(VINOK) AT=0.9u
meas tran vmid_at_vinok_rise FIND v(VMID) WHEN v(VINOK)=0.6 RISE=1
meas tran vin_at_vinok_rise FIND v(VIN) WHEN v(VINOK)=0.6 RISE=1
meas tran vmid_dc AVG v(VMID) FROM=28u TO=30u
meas tran vin_dc AVG v(VIN) FROM=28u TO=30u
meas tran i_vs AVG i(VS) FROM=28u TO=30u
meas tran i_vc AVG i(VC) FROM=28u TO=30u
meas tran vmid_load_mean AVG v(VMID) FROM=35u TO=36u
meas tran vmid_load_max MAX v(VMID) FROM=35u TO=36u
meas tran vmid_load_min MIN v(VMID) FROM=35u TO=36u
meas tran vinok_high FIND v(VINOK) AT=29u
let i_vin_quiescent = -i_vs
let i_vctl_static = -i_vc
let vmid_dev_pct = 100*(vmid_dc/(vin_dc/2)-1)
let ripple_pp = vmid_load_max - vmid_load_min
let load_shift = vmid_load_mean - vmid_dc
echo "i_vin_quiescent = $&i_vin_quiescent"
echo "i_vctl_static = $&i_vctl_static"
echo "vmid_dc_offset_pct = $&vmid_dev_pct"
echo "vmid_ripple_pp = $&ripple_pp"
echo "vmid_mean_shift_at_80uA_sink = $&load_shift"
.endc
.end
