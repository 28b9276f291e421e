// =============================================================================
// elacas_ctrl_reset_tb.sv  reset test, no unknown output after reset
// =============================================================================

`timescale 1ns / 1ps

module elacas_ctrl_reset_tb;

    localparam realtime HOLD = 10ns;

    logic       phi1, phi1e, phi2;
    logic       dac_p, dac_n, rst_n;
    logic [2:0] trim;

    wire        s_in, s_in_b, s_fb, s_fb_b;
    wire        s_rp, s_rp_b, s_rm, s_rm_b, s_rn, s_rn_b;
    wire  [2:0] tr, tr_b;

    elacas_ctrl dut (.*);

    int checks;
    int failures;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(string label, string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %0t %s: %s", $realtime, label, what);
    endtask

    task automatic check_known(string label);
        logic [15:0] outputs;
        outputs = {s_in, s_in_b, s_fb, s_fb_b, s_rp, s_rp_b, s_rm, s_rm_b,
                   s_rn, s_rn_b, tr, tr_b};
        checks++;
        if ($isunknown(outputs))
            fail(label, $sformatf("unknown output, in/in_b/fb/fb_b/rp/rp_b/rm/rm_b/rn/rn_b/tr/tr_b %b", outputs));
    endtask

    // The cleared register selects the mid reference whenever phi2 is high alone
    task automatic check_mid(string label);
        checks++;
        if ({s_rp, s_rm, s_rn} !== 3'b010 || {s_rp_b, s_rm_b, s_rn_b} !== 3'b101)
            fail(label, $sformatf("rp/rm/rn %b, expected 010 after reset", {s_rp, s_rm, s_rn}));
    endtask

    task automatic step(logic p1, logic p1e, logic p2, string label);
        {phi1, phi1e, phi2} = {p1, p1e, p2};
        #HOLD;
        check_known(label);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        checks   = 0;
        failures = 0;

        // power-up: every input unknown, then an unknown decision captured
        {phi1, phi1e, phi2, dac_p, dac_n, rst_n} = 'x;
        trim = 'x;
        #HOLD;
        rst_n = 1'b1;
        trim  = 3'd4;
        {phi1, phi1e, phi2} = 3'b110;
        #HOLD;
        {phi1, phi1e, phi2} = 3'b000;
        #HOLD;
        {phi1, phi1e, phi2} = 3'b001;
        #HOLD;

        // reset inside phi2, with no clock edge to help it
        rst_n = 1'b0;
        #HOLD;
        check_known("reset inside phi2 at power-up");
        check_mid("reset inside phi2 at power-up");

        // every clock state while reset holds the register
        for (int c = 0; c < 8; c++) begin
            step(c[2], c[1], c[0], $sformatf("reset, clock state %03b", c));
            if (c == 3'b001)
                check_mid("reset, phi2 alone");
        end

        // release with the decision still unknown, up to the first phi1 fall
        step(0, 0, 0, "release, clocks low");
        rst_n = 1'b1;
        #HOLD;
        check_known("released");
        step(0, 0, 1, "released, phi2");
        check_mid("released, phi2");
        step(0, 0, 0, "released, gap");
        step(1, 1, 0, "released, phase 1");

        // a known decision ahead of the first capture, then two periods
        {dac_p, dac_n} = 2'b10;
        step(1, 0, 0, "first capture, phi1e low");
        step(0, 0, 0, "first capture, phi1 low");
        step(0, 0, 1, "first capture, phase 2");
        step(0, 0, 0, "first capture, gap");
        step(1, 1, 0, "second period, phase 1");
        {dac_p, dac_n} = 2'b01;
        step(1, 0, 0, "second period, phi1e low");
        step(0, 0, 0, "second period, phi1 low");
        step(0, 0, 1, "second period, phase 2");

        // reset again inside phi2, after a known decision
        rst_n = 1'b0;
        #HOLD;
        check_known("reset inside phi2");
        check_mid("reset inside phi2");
        rst_n = 1'b1;
        step(0, 0, 0, "released, gap");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
