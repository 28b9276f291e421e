// =============================================================================
// elacas_model_harness.svh  control logic wired to the stage model
// =============================================================================
// Included inside a testbench module, which drives the clocks, decision,
// reset, trim and vin. With MODEL_PARAMS defined the model takes its
// parameters from elacas_model_params.svh on the include path.

localparam real VCMX  = 0.80;
localparam real VREFP = 1.05;
localparam real VREFM = 0.85;
localparam real VREFN = 0.65;
localparam real VNPRE = 0.85;

logic       phi1, phi1e, phi2;
logic       dac_p, dac_n, rst_n;
logic [2:0] trim;

wire        s_in, s_in_b, s_fb, s_fb_b;
wire        s_rp, s_rp_b, s_rm, s_rm_b, s_rn, s_rn_b;
wire  [2:0] tr, tr_b;

real        vin;
real        vout;
real        vcmx  = VCMX;
real        vrefp = VREFP;
real        vrefm = VREFM;
real        vrefn = VREFN;
real        vnpre = VNPRE;

// The next stage samples vout while a reference switch is closed, which
// with the benches' clocks is while phi2 is high, as in the stage benches,
// and is held at VNPRE otherwise. Clocks that overlap from outside leave
// the window to the control logic, which opens S_fb first.
wire        s_nx = s_rp | s_rm | s_rn;

elacas_ctrl ctrl (.*);

`ifdef MODEL_PARAMS
elacas_model #(
    `include "elacas_model_params.svh"
) stage (.*);
`else
elacas_model stage (.*);
`endif
