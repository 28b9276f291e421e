// =============================================================================
// elacas_model_step_tb.sv  headline step of the stage model
// =============================================================================

`timescale 1ns / 1ps

module elacas_model_step_tb #(
    parameter int TRIM = 4
);

    // trim bench's conversion: 400 ns period, phi2 held for 300 ns
    localparam realtime PERIOD = 400ns;
    localparam realtime PHASE2 = 300ns;
    localparam realtime SAMPLE = 0.1ns;
    localparam real     VDD    = 1.8;

    `include "elacas_model_harness.svh"

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    // 50% points as in the stage benches: phi1 0 to 47.5 ns, phi1e to 46.5 ns,
    // phi2 from 50 ns for PHASE2.

    initial begin
        {phi1, phi1e, phi2} = 3'b000;
        forever begin
            {phi1, phi1e} = 2'b11;
            #46.5ns phi1e = 1'b0;
            #1ns    phi1  = 1'b0;
            #2.5ns  phi2  = 1'b1;
            #(PHASE2) phi2 = 1'b0;
            #(PERIOD - 50ns - PHASE2);
        end
    end

    // phi2 as the sources draw it, 0.2 ns edges about each 50% point (ns)
    function automatic real phi2_level(input real t);
        real position, from_rise, from_fall;
        position  = t - 400.0 * $floor(t / 400.0);
        from_rise = position - 50.0;
        from_fall = position - 50.0 - 300.0;
        if (from_rise < -0.1 || from_fall > 0.1) return 0.0;
        if (from_rise < 0.1) return VDD * (from_rise + 0.1) / 0.2;
        if (from_fall > -0.1) return VDD * (0.1 - from_fall) / 0.2;
        return VDD;
    endfunction

    // -------------------------------------------------------------------------
    // Stimulus and record
    // -------------------------------------------------------------------------
    // The second conversion is recorded from its start to just before phi2
    // falls, with the next stage's capacitor on vout in phase 2 and at VNPRE
    // otherwise.

    integer record;

    initial begin
        trim  = TRIM[2:0];
        vin   = 1.30;
        dac_p = 1'b1;
        dac_n = 1'b0;
        rst_n = 1'b0;
        #5ns rst_n = 1'b1;

        record = $fopen("model_step.txt", "w");
        $fwrite(record, " time v(phi2) v(nload)\n");
        #(PERIOD - $realtime);
        for (int k = 0; k < 3500; k++) begin
            $fwrite(record, "%.10e %.10e %.10e\n", $realtime * 1e-9, phi2_level($realtime / 1ns),
                    phi2 ? vout : VNPRE);
            #(SAMPLE);
        end
        $fclose(record);
        $finish;
    end

endmodule
