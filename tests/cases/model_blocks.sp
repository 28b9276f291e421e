* blocks stand-in: trim code and output level as parameters
.include ../cells/elacas_amp.spice
.param code=4
.param level=0.9
Vdd vdd 0 {vdd}
.end
