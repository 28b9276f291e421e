// =============================================================================
// elacas_model_plan_tb.sv  headline step after out-of-range conversions
// =============================================================================

`timescale 1ns / 1ps

module elacas_model_plan_tb #(
    parameter int TRIM = 4
);

    // residue bench's rate, and the trim bench's 300 ns phase 2 for the judged step
    localparam realtime PERIOD = 100ns;
    localparam realtime SHORT  = 47.5ns;
    localparam realtime LONG   = 300ns;
    localparam realtime SAMPLE = 0.1ns;
    localparam int      SAMPLES = 3500;
    localparam real     VDD    = 1.8;

    `include "elacas_model_harness.svh"

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------
    // 50% points as in the stage benches: phi1 0 to 47.5 ns, phi1e to 46.5 ns,
    // phi2 from 50 ns. The decision is set with the input and latched by the
    // control logic as phi1 falls.

    task automatic conversion(input real level, input logic p, input logic n, input realtime phase2);
        realtime start;
        start = $realtime;
        vin   = level;
        dac_p = p;
        dac_n = n;
        {phi1, phi1e, phi2} = 3'b110;
        #46.5ns phi1e = 1'b0;
        #1ns    phi1  = 1'b0;
        #2.5ns  phi2  = 1'b1;
        #(phase2) phi2 = 1'b0;
        #(start + 50ns + phase2 + (phase2 > SHORT ? 50ns : 2.5ns) - $realtime);
    endtask

    // phi2 as the sources draw it, 0.2 ns edges about its 50% point (ns)
    function automatic real phi2_level(input real since_start);
        real from_rise;
        from_rise = since_start - 50.0;
        if (from_rise < -0.1) return 0.0;
        if (from_rise < 0.1) return VDD * (from_rise + 0.1) / 0.2;
        return VDD;
    endfunction

    // -------------------------------------------------------------------------
    // Judged step
    // -------------------------------------------------------------------------
    // The 1.3 V headline conversion with a 300 ns phase 2, recorded from its
    // start to 0.1 ns before phi2 falls, with the next stage's capacitor on
    // vout in phase 2 and at VNPRE otherwise.

    task automatic headline(input string name);
        integer  record;
        realtime start;
        start = $realtime;
        fork
            conversion(1.30, 1'b1, 1'b0, LONG);
            begin
                record = $fopen(name, "w");
                $fwrite(record, " time v(phi2) v(nload)\n");
                for (int k = 0; k < SAMPLES; k++) begin
                    $fwrite(record, "%.10e %.10e %.10e\n", $realtime * 1e-9, phi2_level(($realtime - start) / 1ns),
                            phi2 ? vout : VNPRE);
                    #(SAMPLE);
                end
                $fclose(record);
            end
        join
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    // A mid-range warm-up, then each out-of-range kind at the residue bench's
    // rate right before a judged step.

    initial begin
        {phi1, phi1e, phi2} = 3'b000;
        trim  = TRIM[2:0];
        rst_n = 1'b0;
        vin   = 0.90;
        dac_p = 1'b0;
        dac_n = 1'b0;
        #5ns rst_n = 1'b1;
        #(PERIOD - $realtime);

        conversion(0.90, 1'b0, 1'b0, SHORT);
        conversion(1.60, 1'b1, 1'b0, SHORT);
        headline("plan_over.txt");
        conversion(0.20, 1'b0, 1'b1, SHORT);
        headline("plan_under.txt");
        $finish;
    end

endmodule
