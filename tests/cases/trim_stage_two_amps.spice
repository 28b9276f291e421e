* stage with two amplifier instances
.subckt elacas vdd vss vin vout vcmx vrefp vrefm vrefn iref phi1 phi1e phi2 dac_p dac_n trim2 trim1 trim0 rst_n
xamp  x  vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vss vdd vdd vss elacas_amp
xamp2 x2 vcmx vout iref tr0 tr1 tr2 tr0_b tr1_b tr2_b vss vdd vdd vss elacas_amp
.ends elacas
