* test input for the start-up post bench, with the converter's vector names:
* sources stand for OUT, VIN, LX, the coil and the bridge's inner nodes.
* EN at 0.1 us. OUT ramps to 1.03 V at 1.0 us and falls to 1.0 V at 1.2 us,
* and rises by 1 mV/us from 2.5 us (final 1.00025 V), so it stays within
* 20 mV of its final value from 1.065 us (0.965 us after EN). The coil sees
* +1 V and then -2.5 V for 0.1 us each: +100 mA, then -150 mA. VIN peaks at
* 2.54 V and dips to 1.93 V. At rest VIN 2.2, GP 2.2, PI 1.3, VMID 1.1,
* LX 0, NI 0.05, GN 1.1 V; LX dips to -0.6 V at 1.5 us, and at 2.0 us the
* high side conducts (GP 1.2, PI 2.15, LX 2.3, NI 1.0, GN 0 V). Largest
* pairs: MP1 VIN-PI 1.24 V, MP2 PI-LX 1.9 V, MP2 VMID-LX 1.7 V, MN2 LX-NI
* 1.3 V, MN1 NI 1.0 V.
.subckt bridge ref
vpi    pi ref pwl(0 1.3 1.95u 1.3 2.0u 2.15 2.05u 1.3)
vni    ni ref pwl(0 0.05 1.95u 0.05 2.0u 1.0 2.05u 0.05)
.ends
.subckt dut ref
xbridge ref bridge
vgp    gp ref pwl(0 2.2 1.95u 2.2 2.0u 1.2 2.05u 2.2)
vgn    gn ref pwl(0 1.1 1.95u 1.1 2.0u 0 2.05u 1.1)
vmid   vmid ref 1.1
vrun   run ref pwl(0 0 0.7u 0 0.71u 1.2)
vvinok vinok ref 1.2
.ends
xdut   0 dut
vout   out 0 pwl(0 0 0.1u 0 1.0u 1.03 1.2u 1.0 2.5u 1.0 3u 1.0005)
vvin   vin 0 pwl(0 2.2 0.5u 2.2 0.55u 2.54 0.6u 2.2 0.7u 2.2 0.75u 1.93 0.8u 2.2)
vlx    lx 0 pwl(0 0 1.45u 0 1.5u -0.6 1.55u 0 1.95u 0 2.0u 2.3 2.05u 0)
vcoil  coil 0 pwl(0 0 0.2u 0 0.2001u 1 0.3u 1 0.3001u -2.5 0.4u -2.5 0.4001u 0)
lcoil  coil 0 1u
.tran 1n 3u
.control
run
write startup.raw v(out) v(xdut.vinok) v(xdut.run) i(lcoil) v(vin) v(lx) v(xdut.gp) v(xdut.gn)
+ v(xdut.vmid) v(xdut.xbridge.pi) v(xdut.xbridge.ni)
.endc
.end
