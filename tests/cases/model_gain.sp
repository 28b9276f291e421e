* gain stand-in: amplifier at code 0 with its trim sources
.include ../cells/elacas_core.spice
.include ../cells/elacas_amp.spice

Vdd  vdd 0 {vdd}
Vtr0 tr0 0 0
Vtr1 tr1 0 0
Vtr2 tr2 0 0
Vtr0b tr0_b 0 {vdd}
Vtr1b tr1_b 0 {vdd}
Vtr2b tr2_b 0 {vdd}
.end
