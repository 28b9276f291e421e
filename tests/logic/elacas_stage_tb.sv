// =============================================================================
// elacas_stage_tb.sv  control logic driving the stage model, self-checking
// =============================================================================

`timescale 1ns / 1ps

module elacas_stage_tb;

    // Outputs may disagree with the window rules for less than this after an edge
    localparam realtime SETTLE    = 0.01ns;
    localparam realtime PERIOD    = 100ns;

    // Residue tolerance: the function row's 0.1% of the 0.8 V residue range
    localparam real     TOLERANCE = 0.8e-3;

    `include "elacas_model_harness.svh"

    int checks;
    int failures;
    int conversions;
    real worst_error;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic fail(string label, string what);
        failures++;
        if (failures <= 40)
            $display("FAIL %0t %s: %s", $realtime, label, what);
    endtask

    `include "enable_windows.svh"

    // both bits high is illegal and takes the mid reference
    function automatic real reference(logic p, logic n);
        case ({p, n})
            2'b10:   return VREFP;
            2'b01:   return VREFN;
            default: return VREFM;
        endcase
    endfunction

    task automatic check_enables(string label, logic [4:0] want);
        checks++;
        if ({s_in, s_fb, s_rp, s_rm, s_rn} !== want)
            fail(label, $sformatf("enables in/fb/rp/rm/rn %b, expected %b",
                                  {s_in, s_fb, s_rp, s_rm, s_rn}, want));
        if ({s_in_b, s_fb_b, s_rp_b, s_rm_b, s_rn_b} !== ~want)
            fail(label, $sformatf("complements in/fb/rp/rm/rn %b, expected %b",
                                  {s_in_b, s_fb_b, s_rp_b, s_rm_b, s_rn_b}, ~want));
    endtask

    task automatic check_residue(string label, real expected);
        real error;
        checks++;
        error = vout - expected;
        if (error != error)
            fail(label, "the model's output is not a number");
        else if (error > TOLERANCE || error < -TOLERANCE)
            fail(label, $sformatf("residue %.5f V, expected %.5f V (error %.3f mV)",
                                  vout, expected, error * 1e3));
        if ((error < 0 ? -error : error) > worst_error)
            worst_error = error < 0 ? -error : error;
        conversions++;
    endtask

    // -------------------------------------------------------------------------
    // One conversion
    // -------------------------------------------------------------------------
    // The project's clocks: phi1 0 to 47.5 ns, phi1e 0 to 46.5 ns, phi2 50 to
    // 97.5 ns. lead moves phi2's rise ahead of phi1's fall, and lag moves the
    // next phase 1 ahead of phi2's fall, both from outside, so that the clocks
    // overlap by that much. The residue is read 0.5 ns before either phase-1
    // clock rises or phi2 falls.

    task automatic conversion(real input_v, logic p, logic n,
                              realtime lead = 0ns, realtime lag = 0ns);
        realtime start, phi2_rise, phase1_next;
        logic [4:0] reference_on;
        string label;

        start       = $realtime;
        phi2_rise   = lead > 0 ? 47.5ns - lead : 50ns;
        phase1_next = 97.5ns - lag;
        reference_on = {2'b00, p & ~n, ~(p ^ n), ~p & n};
        label = $sformatf("vin %.3f V, decision %b%b, lead %0.1f ns, lag %0.1f ns",
                          input_v, p, n, lead / 1ns, lag / 1ns);

        // phase 1
        {phi1, phi1e, phi2} = 3'b110;
        vin = input_v;
        {dac_p, dac_n} = {p, n};
        #10ns check_enables({label, ", phase 1"}, 5'b11000);

        if (lead > 0) begin
            #(start + phi2_rise - $realtime) phi2 = 1'b1;
            #1ns check_enables({label, ", phi2 inside phase 1"}, 5'b00000);
            #(start + 46.5ns - $realtime) phi1e = 1'b0;
            #1ns phi1 = 1'b0;
            #2ns check_enables({label, ", phase 2 after overlap"}, reference_on);
        end else begin
            #(start + 46.5ns - $realtime) phi1e = 1'b0;
            #0.5ns check_enables({label, ", phi1e low"}, 5'b10000);
            #0.5ns phi1 = 1'b0;
            #1ns   check_enables({label, ", gap after phase 1"}, 5'b00000);
            #1ns   phi2 = 1'b1;
            #1ns   check_enables({label, ", phase 2"}, reference_on);
        end

        // the input moves after sampling, as the previous stage's does
        vin = VCMX;
        {dac_p, dac_n} = 2'b00;

        // phase 2 and the residue
        #(start + phase1_next - 0.5ns - $realtime);
        check_residue(label, VCMX + 2.0 * (input_v - reference(p, n)));
        #0.5ns;
        if (lag > 0) begin
            {phi1, phi1e} = 2'b11;
            #(lag / 2) check_enables({label, ", phase 1 inside phi2"}, 5'b00000);
            #(start + 97.5ns - $realtime) phi2 = 1'b0;
        end else begin
            phi2 = 1'b0;
        end
        #(start + PERIOD - $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        static real inputs_up[4]   = '{0.95, 1.10, 1.25, 1.30};
        static real inputs_mid[4]  = '{0.70, 0.85, 1.00, 1.10};
        static real inputs_down[4] = '{0.50, 0.60, 0.75, 0.90};

        checks      = 0;
        failures    = 0;
        conversions = 0;
        worst_error = 0.0;
        vin         = VCMX;
        {phi1, phi1e, phi2} = 3'b000;
        {dac_p, dac_n} = 2'b00;
        trim  = 3'd4;
        rst_n = 1'b0;
        #10ns;
        rst_n = 1'b1;
        #(PERIOD - $realtime);

        // every decision across its input range, the illegal one too
        foreach (inputs_up[i])   conversion(inputs_up[i],   1'b1, 1'b0);
        foreach (inputs_mid[i])  conversion(inputs_mid[i],  1'b0, 1'b0);
        foreach (inputs_mid[i])  conversion(inputs_mid[i],  1'b1, 1'b1);
        foreach (inputs_down[i]) conversion(inputs_down[i], 1'b0, 1'b1);

        // decisions of a 1.5-bit sub-converter over a coarse ramp
        for (int k = 0; k <= 16; k++) begin
            real input_v;
            input_v = 0.5 + 0.05 * k;
            conversion(input_v, input_v > VREFM + 0.1, input_v < VREFM - 0.1);
        end

        // clocks that overlap from outside, at each end of phase 2
        conversion(1.25, 1'b1, 1'b0, 5ns, 0ns);
        conversion(0.55, 1'b0, 1'b1, 0ns, 3ns);
        conversion(1.00, 1'b0, 1'b0, 3ns, 3ns);
        conversion(0.85, 1'b1, 1'b1, 5ns, 0ns);

        // the extreme trim codes
        trim = 3'd0;
        conversion(1.30, 1'b1, 1'b0);
        conversion(0.50, 1'b0, 1'b1);
        trim = 3'd7;
        conversion(1.30, 1'b1, 1'b0);
        conversion(0.50, 1'b0, 1'b1);

        $display("conversions = %0d", conversions);
        $display("worst residue error = %.3f mV", worst_error * 1e3);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
