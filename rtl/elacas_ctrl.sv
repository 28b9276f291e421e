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
    output logic       s_x,
    output logic       s_x_b,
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
    logic in_on, fb_on, rp_on, rm_on, rn_on, x_on;
    logic phi1_late;

    assign sample_on = ~phi2;
    assign refer_on  = phi2 & ~phi1 & ~phi1e;

    assign in_on = phi1  & sample_on;
    assign fb_on = phi1e & sample_on;

    // S_x holds x on VCMX from phi1's rise until phi1 has passed the delay
    // line, 4 to 6 ns, so that the reference and not the amplifier
    // takes the charge of the next input's step onto Cs and of the last
    // residue on vout. The unity-gain reset then settles what is left, which
    // is the same in every conversion.
    elacas_ctrl_delay delay_x (.a(phi1), .y(phi1_late));
    assign x_on = fb_on & phi1 & ~phi1_late;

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
    elacas_ctrl_drive drive_x  (.a(x_on),  .y(s_x),  .y_b(s_x_b));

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

// =============================================================================
// elacas_ctrl_delay  delay line of the x hold
// =============================================================================
// Synthesis takes this module as a black box and puts in the chain of kit
// delay cells of logic/elacas_ctrl_delay.v, fourteen dlygate4sd3_1. On
// transistors the hold lasts about 4 to 6 ns over the corners (ctrl bench).
// This model gives 5 ns.

module elacas_ctrl_delay (
    input  logic a,
    output logic y
);

    assign #5 y = a;

endmodule
