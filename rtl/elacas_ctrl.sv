// =============================================================================
// elacas_ctrl.sv  switch enables, decision register and trim buffers
// =============================================================================

`timescale 1ns / 1ps

module elacas_ctrl (
    input  logic       phi1,
    input  logic       phi1e,
    input  logic       phi2,
    input  logic       dac_p,
    input  logic       dac_n,
    input  logic       rst_n,
    input  logic [2:0] trim,
    output logic       s_in,
    output logic       s_in_b,
    output logic       s_fb,
    output logic       s_fb_b,
    output logic       s_rp,
    output logic       s_rp_b,
    output logic       s_rm,
    output logic       s_rm_b,
    output logic       s_rn,
    output logic       s_rn_b,
    output logic [2:0] tr,
    output logic [2:0] tr_b
);

    // -------------------------------------------------------------------------
    // Decision register
    // -------------------------------------------------------------------------

    logic up, down;

    always_ff @(negedge phi1 or negedge rst_n)
        if (!rst_n) begin
            up   <= 1'b0;
            down <= 1'b0;
        end else begin
            up   <= dac_p;
            down <= dac_n;
        end

    // -------------------------------------------------------------------------
    // Enables
    // -------------------------------------------------------------------------
    // Each window also excludes the other phase, so clocks that overlap from
    // outside leave every switch open.

    logic sample_on, reset_on, refer_on;
    logic in_on, fb_on, rp_on, rm_on, rn_on;

    assign sample_on = ~phi2;
    assign refer_on  = phi2 & ~phi1 & ~phi1e;

    assign in_on = phi1  & sample_on;
    assign fb_on = phi1e & sample_on;

    // both bits high is illegal and falls back to the mid reference
    assign rp_on = refer_on &  up & ~down;
    assign rn_on = refer_on & ~up &  down;
    assign rm_on = refer_on & ~(up ^ down);

    // -------------------------------------------------------------------------
    // Output drivers
    // -------------------------------------------------------------------------

    elacas_ctrl_drive drive_in (.a(in_on), .y(s_in), .y_b(s_in_b));
    elacas_ctrl_drive drive_fb (.a(fb_on), .y(s_fb), .y_b(s_fb_b));
    elacas_ctrl_drive drive_rp (.a(rp_on), .y(s_rp), .y_b(s_rp_b));
    elacas_ctrl_drive drive_rm (.a(rm_on), .y(s_rm), .y_b(s_rm_b));
    elacas_ctrl_drive drive_rn (.a(rn_on), .y(s_rn), .y_b(s_rn_b));

    for (genvar i = 0; i < 3; i++) begin : trim_drive
        elacas_ctrl_drive drive_tr (.a(trim[i]), .y(tr[i]), .y_b(tr_b[i]));
    end

endmodule

// =============================================================================
// elacas_ctrl_drive  true and complement outputs from one node
// =============================================================================
// Synthesis takes this module as a black box and puts in the kit-cell pair of
// logic/elacas_ctrl_drive.v, so both outputs of a pair come from one node.

module elacas_ctrl_drive (
    input  logic a,
    output logic y,
    output logic y_b
);

    assign y   = a;
    assign y_b = ~a;

endmodule
