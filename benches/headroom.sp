* headroom: Vds less Vdsat of every tail and cascode at both range ends

.include ../cells/elacas_amp.spice

* -----------------------------------------------------------------------------
* Supply, references and trim codes
* -----------------------------------------------------------------------------

Vdd    vdd   0 {vdd}
Vcm    vcmx  0 0.80
Vcb    cb    0 0.85

* code 0
Vtr00  c0tr0   0 0
Vtr10  c0tr1   0 0
Vtr20  c0tr2   0 0
Vtr0b0 c0tr0_b 0 {vdd}
Vtr1b0 c0tr1_b 0 {vdd}
Vtr2b0 c0tr2_b 0 {vdd}

* code 7, the highest tail currents
Vtr07  c7tr0   0 {vdd}
Vtr17  c7tr1   0 {vdd}
Vtr27  c7tr2   0 {vdd}
Vtr0b7 c7tr0_b 0 0
Vtr1b7 c7tr1_b 0 0
Vtr2b7 c7tr2_b 0 0

* -----------------------------------------------------------------------------
* Amplifiers in their phase-2 loops
* -----------------------------------------------------------------------------
* As in the gain bench, the inductor closes each loop at DC and the level
* shift sets vout at VCMX + vsh. The operating point takes it as a short.

* output at 0.5 V, code 0
Iref050 vdd iref050 {10u*iref_scale}
xa050   x050 vcmx vout050 iref050 c0tr0 c0tr1 c0tr2 c0tr0_b c0tr1_b c0tr2_b 0 vdd vdd 0 elacas_amp
XCS1050 x050 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2050 x050 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF050  x050 vout050 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN050  vout050 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh050  vout050 vsh050 -0.30
Ldc050  vsh050 x050 1e9

* output at 1.3 V, code 0
Iref130 vdd iref130 {10u*iref_scale}
xa130   x130 vcmx vout130 iref130 c0tr0 c0tr1 c0tr2 c0tr0_b c0tr1_b c0tr2_b 0 vdd vdd 0 elacas_amp
XCS1130 x130 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2130 x130 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF130  x130 vout130 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN130  vout130 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh130  vout130 vsh130 0.50
Ldc130  vsh130 x130 1e9

* output at 0.5 V, code 7
Iref057 vdd iref057 {10u*iref_scale}
xa057   x057 vcmx vout057 iref057 c7tr0 c7tr1 c7tr2 c7tr0_b c7tr1_b c7tr2_b 0 vdd vdd 0 elacas_amp
XCS1057 x057 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2057 x057 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF057  x057 vout057 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN057  vout057 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh057  vout057 vsh057 -0.30
Ldc057  vsh057 x057 1e9

* output at 1.3 V, code 7
Iref137 vdd iref137 {10u*iref_scale}
xa137   x137 vcmx vout137 iref137 c7tr0 c7tr1 c7tr2 c7tr0_b c7tr1_b c7tr2_b 0 vdd vdd 0 elacas_amp
XCS1137 x137 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCS2137 x137 cb      sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCF137  x137 vout137 sky130_fd_pr__cap_mim_m3_1 W=15.65 L=15.65 MF=1
XCN137  vout137 0    sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
Vsh137  vout137 vsh137 0.50
Ldc137  vsh137 x137 1e9

* -----------------------------------------------------------------------------
* Replicas of the checked devices
* -----------------------------------------------------------------------------
* Each checked device of elacas_core is repeated here with its sizes, and
* every terminal is driven by a copy of the core's net, so that the copy
* carries the same bias and its Vds and Vdsat can be read without a probe
* inside the core, whose devices are renumbered once it is extracted. The
* copies load no net. tests/test_headroom_replicas.py holds each replica to
* its device in the core's schematic, nets and sizes.

.subckt headroom_replicas vbn vbc g3b0 o1t o2t o3t ft ot fd fdc fo od odc oo vout vss
Evbn    vbn_copy   0  vbn   0  1
Evbc    vbc_copy   0  vbc   0  1
Eg3b0   g3b0_copy  0  g3b0  0  1
Eo1t    o1t_copy   0  o1t   0  1
Eo2t    o2t_copy   0  o2t   0  1
Eo3t    o3t_copy   0  o3t   0  1
Eft     ft_copy    0  ft    0  1
Eot     ot_copy    0  ot    0  1
Efd     fd_copy    0  fd    0  1
Efdc    fdc_copy   0  fdc   0  1
Efo     fo_copy    0  fo    0  1
Eod     od_copy    0  od    0  1
Eodc    odc_copy   0  odc   0  1
Eoo     oo_copy    0  oo    0  1
Evout   vout_copy  0  vout  0  1
Evss    vss_copy   0  vss   0  1

XM1T    o1t_copy   vbn_copy   vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=94.5   L=1     nf=8   ad=27.4    as=27.4    pd=193.64  ps=193.64
XM2T    o2t_copy   vbn_copy   vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=94.5   L=1     nf=8   ad=27.4    as=27.4    pd=193.64  ps=193.64
XM3T0   o3t_copy   vbn_copy   vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2   ad=8.66    as=8.66    pd=60.3    ps=60.3
XM3B00  o3t_copy   g3b0_copy  vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=29.85  L=1     nf=2   ad=8.66    as=8.66    pd=60.3    ps=60.3
XMFT    ft_copy    vbn_copy   vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=1890   L=1     nf=126 ad=548.1   as=548.1   pd=3816.5  ps=3816.5
XMOT    ot_copy    vbn_copy   vss_copy  vss_copy  sky130_fd_pr__nfet_01v8 W=3420   L=1     nf=228 ad=991.8   as=991.8   pd=6906    ps=6906
XMFCA   fdc_copy   vbc_copy   fd_copy   vss_copy  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4   ad=24.36   as=24.36   pd=170.32  ps=170.32
XMFCB   vout_copy  vbc_copy   fo_copy   vss_copy  sky130_fd_pr__nfet_01v8 W=84     L=0.5   nf=4   ad=24.36   as=24.36   pd=170.32  ps=170.32
XMOCA   odc_copy   vbc_copy   od_copy   vss_copy  sky130_fd_pr__nfet_01v8 W=128    L=0.5   nf=8   ad=37.12   as=37.12   pd=260.64  ps=260.64
XMOCB   vout_copy  vbc_copy   oo_copy   vss_copy  sky130_fd_pr__nfet_01v8 W=128    L=0.5   nf=8   ad=37.12   as=37.12   pd=260.64  ps=260.64
.ends headroom_replicas

* one set for each amplifier
xr050 xa050.vbn xa050.vbc xa050.xcore.g3b0 xa050.xcore.o1t xa050.xcore.o2t xa050.xcore.o3t
+     xa050.xcore.ft xa050.xcore.ot xa050.xcore.fd xa050.xcore.fdc xa050.xcore.fo
+     xa050.xcore.od xa050.xcore.odc xa050.xcore.oo vout050 0 headroom_replicas
xr130 xa130.vbn xa130.vbc xa130.xcore.g3b0 xa130.xcore.o1t xa130.xcore.o2t xa130.xcore.o3t
+     xa130.xcore.ft xa130.xcore.ot xa130.xcore.fd xa130.xcore.fdc xa130.xcore.fo
+     xa130.xcore.od xa130.xcore.odc xa130.xcore.oo vout130 0 headroom_replicas
xr057 xa057.vbn xa057.vbc xa057.xcore.g3b0 xa057.xcore.o1t xa057.xcore.o2t xa057.xcore.o3t
+     xa057.xcore.ft xa057.xcore.ot xa057.xcore.fd xa057.xcore.fdc xa057.xcore.fo
+     xa057.xcore.od xa057.xcore.odc xa057.xcore.oo vout057 0 headroom_replicas
xr137 xa137.vbn xa137.vbc xa137.xcore.g3b0 xa137.xcore.o1t xa137.xcore.o2t xa137.xcore.o3t
+     xa137.xcore.ft xa137.xcore.ot xa137.xcore.fd xa137.xcore.fdc xa137.xcore.fo
+     xa137.xcore.od xa137.xcore.odc xa137.xcore.oo vout137 0 headroom_replicas

* -----------------------------------------------------------------------------
* Margins
* -----------------------------------------------------------------------------
* At code 0 the trim bits are off, so their units are left out there.

.control
op

set checked = ( xm1t xm2t xm3t0 xmft xmot xmfcb xmfca xmocb xmoca )
let headroom_v = 10

foreach code 0 7
  set devices = ( $checked )
  if $code = 7
    set devices = ( $checked xm3b00 )
  end
  foreach level 05 13
    let out = v(vout{$level}{$code})
    echo "vout_{$level}_code{$code}_v = $&out"
    foreach dev $devices
      let margin = @m.xr{$level}{$code}.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xr{$level}{$code}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
      echo "margin_{$dev}_{$level}_code{$code}_v = $&margin"
      let headroom_v = min(headroom_v, margin)
    end
  end
end

echo "headroom_v = $&headroom_v"
.endc
.end
