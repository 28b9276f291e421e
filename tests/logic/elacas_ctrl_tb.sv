// =============================================================================
// elacas_ctrl_tb.sv  self-checking testbench of the switch control
// =============================================================================

`timescale 1ns / 1ps

module elacas_ctrl_tb;

    // Step hold, long enough for the kit models' unit delays to settle
    localparam realtime HOLD   = 10ns;
    // Outputs may disagree with the rules for less than this after an edge
    localparam realtime SETTLE = 0.01ns;

    logic       phi1, phi1e, phi2;
    logic       dac_p, dac_n, rst_n;
    logic [2:0] trim;

    wire        s_in, s_in_b, s_fb, s_fb_b;
    wire        s_rp, s_rp_b, s_rm, s_rm_b, s_rn, s_rn_b;
    wire  [2:0] tr, tr_b;

    elacas_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Expected state
    // -------------------------------------------------------------------------

    typedef enum logic [1:0] {MID, UP, DOWN} reference_t;

    reference_t held;
    int         checks;
    int         failures;

    function automatic reference_t decode(logic p, logic n);
        case ({p, n})
            2'b10:   return UP;
            2'b01:   return DOWN;
            default: return MID;
        endcase
    endfunction

    // Outputs in the order s_in s_fb s_rp s_rm s_rn, true levels only
    function automatic logic [4:0] expected_enables();
        logic [4:0] on;
        on = '0;
        if (!phi2) begin
            on[4] = phi1;
            on[3] = phi1e;
        end else if (!phi1 && !phi1e) begin
            case (held)
                UP:      on[2] = 1'b1;
                MID:     on[1] = 1'b1;
                DOWN:    on[0] = 1'b1;
                default: on    = 'x;
            endcase
        end
        return on;
    endfunction

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(string label, string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %0t %s: %s", $realtime, label, what);
    endtask

    task automatic check(string label);
        logic [4:0] want, got, got_b;
        want  = expected_enables();
        got   = {s_in, s_fb, s_rp, s_rm, s_rn};
        got_b = {s_in_b, s_fb_b, s_rp_b, s_rm_b, s_rn_b};
        checks++;
        if (got !== want)
            fail(label, $sformatf("enables in/fb/rp/rm/rn %b, expected %b", got, want));
        if (got_b !== ~want)
            fail(label, $sformatf("complements in/fb/rp/rm/rn %b, expected %b", got_b, ~want));
        if (tr !== trim || tr_b !== ~trim)
            fail(label, $sformatf("trim %b gives tr %b tr_b %b", trim, tr, tr_b));
    endtask

    `include "enable_windows.svh"

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic clocks(logic p1, logic p1e, logic p2);
        if (phi1 === 1'b1 && p1 === 1'b0 && rst_n === 1'b1)
            held = decode(dac_p, dac_n);
        {phi1, phi1e, phi2} = {p1, p1e, p2};
    endtask

    task automatic step(logic p1, logic p1e, logic p2, string label);
        clocks(p1, p1e, p2);
        #HOLD;
        check(label);
    endtask

    task automatic decide(logic p, logic n);
        {dac_p, dac_n} = {p, n};
    endtask

    task automatic reset_pulse();
        rst_n = 1'b0;
        held  = MID;
        #HOLD;
        check("reset asserted");
        rst_n = 1'b1;
        #HOLD;
        check("reset released");
    endtask

    // Load a decision through one phase 1, leaving every clock low
    task automatic load(logic p, logic n);
        step(1, 1, 0, "load, phase 1");
        decide(p, n);
        step(1, 0, 0, "load, phi1e low");
        step(0, 0, 0, "load, phi1 low");
    endtask

    // One period at the project's timing, checked in every phase
    task automatic period(logic p, logic n, logic next_p, logic next_n);
        realtime start;
        start = $realtime;
        clocks(1, 1, 0);
        #10ns   check("period, phase 1");
        decide(p, n);
        #20ns   check("period, phase 1 after decision");
        #16ns   check("period, end of phase 1");
        #0.5ns  clocks(1, 0, 0);
        #0.5ns  check("period, phi1e low");
        #0.5ns  clocks(0, 0, 0);
        #1.5ns  check("period, gap after phase 1");
        #1ns    clocks(0, 0, 1);
        #5ns    check("period, phase 2");
        decide(next_p, next_n);
        #20ns   check("period, phase 2 after a new decision");
        #22ns   check("period, end of phase 2");
        #0.5ns  clocks(0, 0, 0);
        #1.5ns  check("period, gap after phase 2");
        #(start + 100ns - $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        checks   = 0;
        failures = 0;
        held     = MID;
        {phi1, phi1e, phi2} = 3'b000;
        decide(0, 0);
        trim  = 3'd4;
        rst_n = 1'b0;
        #HOLD;
        check("reset at start");
        rst_n = 1'b1;
        #HOLD;
        check("idle after reset");

        // normal operation, every decision and its successor
        for (int d = 0; d < 4; d++)
            for (int e = 0; e < 4; e++)
                period(d[1], d[0], e[1], e[0]);

        // every clock state against every held decision and input
        for (int d = 0; d < 4; d++)
            for (int c = 0; c < 8; c++)
                for (int e = 0; e < 4; e++) begin
                    load(d[1], d[0]);
                    decide(e[1], e[0]);
                    step(c[2], c[1], c[0], $sformatf("clock state %03b, decision %02b", c, d));
                    step(0, 0, 0, "clock state left");
                end

        // phi1e overlapping the start and the end of phi2
        load(1, 0);
        step(1, 1, 0, "phase 1");
        step(0, 1, 0, "phi1 falls first");
        step(0, 1, 1, "phi1e overlapping phi2");
        step(0, 0, 1, "phi2 alone after overlap");
        step(0, 1, 1, "phi1e back in phi2");
        step(0, 0, 0, "gap");

        // phi1 overlapping the start and the end of phi2
        load(0, 1);
        step(1, 1, 0, "phase 1");
        decide(1, 0);
        step(1, 0, 0, "phi1e low");
        step(1, 0, 1, "phi1 overlapping phi2");
        step(0, 0, 1, "phi1 falls inside phi2");
        step(1, 0, 1, "phi1 rises inside phi2");
        step(1, 1, 1, "both phase 1 clocks inside phi2");
        step(1, 1, 0, "phi2 falls last");
        step(0, 0, 0, "gap");

        // both decision bits high select the mid reference
        load(1, 1);
        step(0, 0, 1, "both bits high");
        step(0, 0, 0, "gap");

        // the decision is taken on the falling edge of phi1, not the rising one
        load(1, 0);
        decide(0, 1);
        step(1, 1, 0, "phi1 rises with dac_n");
        decide(1, 0);
        step(1, 0, 0, "dac_p before phi1 falls");
        step(0, 0, 0, "phi1 falls");
        decide(0, 1);
        step(0, 0, 1, "dac_n after phi1 fell");
        step(0, 0, 0, "gap");

        // asynchronous reset inside phi2, then a held clear through phi1
        load(1, 0);
        step(0, 0, 1, "phi2 with dac_p");
        rst_n = 1'b0;
        held  = MID;
        #HOLD;
        check("reset inside phi2");
        rst_n = 1'b1;
        #HOLD;
        check("reset released inside phi2");
        step(0, 0, 0, "gap");
        rst_n = 1'b0;
        step(1, 1, 0, "phase 1 in reset");
        step(0, 0, 0, "phi1 falls in reset");
        step(0, 0, 1, "phi2 in reset");
        step(0, 0, 0, "gap");
        reset_pulse();

        // trim codes, and a code change in each phase
        for (int code = 0; code < 8; code++) begin
            trim = code[2:0];
            step(1, 1, 0, $sformatf("trim %0d, phase 1", code));
            trim = ~code[2:0];
            step(0, 0, 1, $sformatf("trim %0d, phase 2", 7 - code));
            step(0, 0, 0, "gap");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
