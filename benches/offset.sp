* offset: input-referred offset and gain error of one mismatch sample, code 4
.include ../cells/elacas.spice
.param tper=400n tp2=300n

.include lib/supply.sp
.include lib/stage_env.sp
Vnpre vnpre 0 0.85

xdut vdd 0 vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n
+    t2 t1 t0 rst_n elacas

* code 4, mid reference held by reset
Vt2  t2 0 {vdd}
Vt1  t1 0 0
Vt0  t0 0 0
Vrst rst_n 0 0
Vdp  dac_p 0 0
Vdn  dac_n 0 0

* warm-up conversion, then 0.70 V and 1.10 V
Vin_s vin_s 0 pwl(0 0.70 799n 0.70 800n 1.10)
Rin   vin_s vin 100

.control
save v(nload) v(xdut.x) v(vcmx)
tran 0.2n 1200n 0 0.2n

* offset held on x by the reset, 1.5 ns before phi1e falls
meas tran vx   find v(xdut.x) at=845n
meas tran vcm  find v(vcmx) at=845n
let vos_mv = (vx - vcm)*1000
echo "vos_mv = $&vos_mv"

* settled gain from the last two residues
meas tran vlo find v(nload) at=749.8n
meas tran vhi find v(nload) at=1149.8n
let gain = (vhi - vlo)/0.40
let gain_error_pct = (gain/2 - 1)*100
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
