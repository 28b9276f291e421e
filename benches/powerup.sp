* powerup: residue error of the first conversions after a supply ramp, code 4
.include ../cells/elacas.spice
.param tper=100n tp2=47.5n tramp=1u

* supply and IREF ramped from zero; clocks and references run at full level
* from the start, as from a supply that is already up
Vdd_s  vdd_s 0 pwl(0 0 {tramp} {vdd})
Rdd    vdd_s vdd 1
Iref   vdd iref pwl(0 0 {tramp} {10u*iref_scale})

.include lib/stage_env.sp

xdut vdd 0 vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n
+    t2 t1 t0 rst_n elacas

* code 4
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0

* decision register held clear until the supply is up
Vrst rst_n 0 pwl(0 0 1.1u 0 1.1002u {vdd})

* mid-range conversions through the ramp, then the judged ones
*   period from  vin   dac   load starts at  residue
*   0            0.90  m     VREFM           0.90, not judged
*   2.0 us       1.30  p     VREFN           1.30
*   2.1 us       0.50  n     VREFP           0.50
*   2.2 us       0.90  m     VREFM           0.90
*   2.3 us       0.60  n     VREFP           0.70
*   2.4 us       1.60  p     VREFP           1.90, over range, not judged
*   2.5 us       0.90  m     VREFM           0.90
*   2.6 us       0.20  n     VREFN           -0.10, under range, not judged
*   2.7 us       0.90  m     VREFM           0.90
Vin_s vin_s 0 pwl(0 0.90 1999n 0.90 2000n 1.30 2099n 1.30 2100n 0.50 2199n 0.50 2200n 0.90
+ 2299n 0.90 2300n 0.60 2399n 0.60 2400n 1.60 2499n 1.60 2500n 0.90 2599n 0.90 2600n 0.20
+ 2699n 0.20 2700n 0.90)
Rin   vin_s vin 100
Vdp dac_p 0 pwl(0 0 1999n 0 1999.2n {vdd} 2099n {vdd} 2099.2n 0 2399n 0 2399.2n {vdd}
+ 2499n {vdd} 2499.2n 0)
Vdn dac_n 0 pwl(0 0 2099n 0 2099.2n {vdd} 2199n {vdd} 2199.2n 0 2299n 0 2299.2n {vdd}
+ 2399n {vdd} 2399.2n 0 2599n 0 2599.2n {vdd} 2699n {vdd} 2699.2n 0)
Vnpre vnpre 0 pwl(0 0.85 1999n 0.85 1999.2n 0.65 2099n 0.65 2099.2n 1.05 2199n 1.05 2199.2n 0.85
+ 2299n 0.85 2299.2n 1.05 2499n 1.05 2499.2n 0.85 2599n 0.85 2599.2n 0.65 2699n 0.65
+ 2699.2n 0.85)

.control
save v(nload) v(xdut.xamp.v1) v(xdut.xamp.v2)
tran 0.1n 2.8u 0 0.1n

* The samples go to the log on one line, so that signoff reads no figure
* from them.
meas tran r1 find v(nload) at=2097.2n > /dev/null
meas tran r2 find v(nload) at=2197.2n > /dev/null
meas tran r3 find v(nload) at=2297.2n > /dev/null
meas tran r4 find v(nload) at=2397.2n > /dev/null
meas tran r6 find v(nload) at=2597.2n > /dev/null
meas tran r8 find v(nload) at=2797.2n > /dev/null
echo "residues at 2.0972, 2.1972, 2.2972, 2.3972, 2.5972, 2.7972 us: $&r1 $&r2 $&r3 $&r4 $&r6 $&r8 V"

let e = vector(6)
let e[0] = r1 - 1.30
let e[1] = r2 - 0.50
let e[2] = r3 - 0.90
let e[3] = r4 - 0.70
let e[4] = r6 - 0.90
let e[5] = r8 - 0.90
let emean = mean(e)
let error_pct = vecmax(abs(e - emean))/0.8*100
let offset_mv = emean*1000
echo "error_pct = $&error_pct"
echo "offset_mv = $&offset_mv"

* windup of the inner stages once the supply is up
* v1 and v2 are ports of elacas_core, so they keep their names in its
* extracted layout.
meas tran v1_min_v min v(xdut.xamp.v1) from=2000n to=2800n
meas tran v1_max_v max v(xdut.xamp.v1) from=2000n to=2800n
meas tran v2_min_v min v(xdut.xamp.v2) from=2000n to=2800n
meas tran v2_max_v max v(xdut.xamp.v2) from=2000n to=2800n
.endc
.end
