* residue: conversions to both range ends and past them, code 4
.include ../cells/elacas.spice
.param tper=100n tp2=47.5n

.include lib/supply.sp
.include lib/stage_env.sp

xdut vdd 0 vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n
+    t2 t1 t0 rst_n elacas

* code 4
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vrst rst_n 0 pwl(0 0 5n 0 5.2n {vdd})

* conversions, one a period after a warm-up
*   period  vin   dac   load starts at  residue
*   1       1.30  p     VREFN           1.30
*   2       0.50  n     VREFP           0.50
*   3       1.60  p     VREFP           1.90, over range, not judged
*   4       0.90  m     VREFM           0.90
*   5       1.20  p     VREFP           1.10
*   6       0.60  n     VREFN           0.70
*   7       0.20  n     VREFN           -0.10, under range, not judged
*   8       0.90  m     VREFM           0.90
Vin_s vin_s 0 pwl(0 0.90 99n 0.90 100n 1.30 199n 1.30 200n 0.50 299n 0.50 300n 1.60
+ 399n 1.60 400n 0.90 499n 0.90 500n 1.20 599n 1.20 600n 0.60 699n 0.60 700n 0.20
+ 799n 0.20 800n 0.90)
Rin   vin_s vin 100
Vdp dac_p 0 pwl(0 0 99n 0 99.2n {vdd} 199n {vdd} 199.2n 0 299n 0 299.2n {vdd}
+ 399n {vdd} 399.2n 0 499n 0 499.2n {vdd} 599n {vdd} 599.2n 0)
Vdn dac_n 0 pwl(0 0 199n 0 199.2n {vdd} 299n {vdd} 299.2n 0 599n 0 599.2n {vdd}
+ 799n {vdd} 799.2n 0)
Vnpre vnpre 0 pwl(0 0.85 99n 0.85 99.2n 0.65 199n 0.65 199.2n 1.05 399n 1.05 399.2n 0.85
+ 499n 0.85 499.2n 1.05 599n 1.05 599.2n 0.65 799n 0.65 799.2n 0.85)

.control
save v(nload) v(xdut.xamp.v1) v(xdut.xamp.v2)
tran 0.1n 900n 0 0.1n

* residues
meas tran s1 find v(nload) at=197.2n
meas tran s2 find v(nload) at=297.2n
meas tran s4 find v(nload) at=497.2n
meas tran s5 find v(nload) at=597.2n
meas tran s6 find v(nload) at=697.2n
meas tran s8 find v(nload) at=897.2n
let e = vector(6)
let e[0] = s1 - 1.30
let e[1] = s2 - 0.50
let e[2] = s4 - 0.90
let e[3] = s5 - 1.10
let e[4] = s6 - 0.70
let e[5] = s8 - 0.90
let emean = mean(e)
let error_pct = vecmax(abs(e - emean))/0.8*100
let offset_mv = emean*1000
echo "error_pct = $&error_pct"
echo "offset_mv = $&offset_mv"

* windup of the inner stages after the warm-up
* v1 and v2 are ports of elacas_core, so they keep their names in its
* extracted layout.
meas tran v1_min_v min v(xdut.xamp.v1) from=100n to=900n
meas tran v1_max_v max v(xdut.xamp.v1) from=100n to=900n
meas tran v2_min_v min v(xdut.xamp.v2) from=100n to=900n
meas tran v2_max_v max v(xdut.xamp.v2) from=100n to=900n
.endc
.end
