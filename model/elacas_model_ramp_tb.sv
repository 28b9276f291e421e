// =============================================================================
// elacas_model_ramp_tb.sv  slow input ramp through the stage model
// =============================================================================

`timescale 1ns / 1ps

module elacas_model_ramp_tb #(
    parameter int TRIM        = 4,
    parameter int CONVERSIONS = 1000
);

    // 10 MS/s, phases as in the residue bench
    localparam realtime PERIOD = 100ns;
    localparam int      WARMUP = 2;
    localparam real     LOW    = 0.5;
    localparam real     HIGH   = 1.3;

    // ideal 1.5-bit sub-converter, thresholds at VREFM -+ 0.1 V
    localparam real     BELOW  = 0.75;
    localparam real     ABOVE  = 0.95;

    `include "elacas_model_harness.svh"

    // -------------------------------------------------------------------------
    // Conversions
    // -------------------------------------------------------------------------
    // Each conversion holds its input for the whole period. The decision is
    // taken from that input and latched by the control logic as phi1 falls,
    // and the residue is read 0.1 ns before phi2 falls.

    integer record;

    task automatic conversion(input int number, input real level);
        realtime start;
        start = $realtime;
        vin   = level;
        dac_p = level > ABOVE;
        dac_n = level < BELOW;
        {phi1, phi1e, phi2} = 3'b110;
        #46.5ns phi1e = 1'b0;
        #1ns    phi1  = 1'b0;
        #2.5ns  phi2  = 1'b1;
        #47.4ns;
        if (number >= 0)
            $fwrite(record, "%0d,%.9f,%0d,%0d,%.9f\n", number, level, dac_p, dac_n, vout);
        #0.1ns  phi2  = 1'b0;
        #(start + PERIOD - $realtime);
    endtask

    initial begin
        {phi1, phi1e, phi2} = 3'b000;
        trim  = TRIM[2:0];
        rst_n = 1'b0;
        vin   = LOW;
        dac_p = 1'b0;
        dac_n = 1'b0;
        #5ns rst_n = 1'b1;
        #(PERIOD - $realtime);

        record = $fopen("ramp.csv", "w");
        $fwrite(record, "conversion,vin,dac_p,dac_n,vout\n");
        for (int k = -WARMUP; k < CONVERSIONS; k++)
            conversion(k, LOW + (HIGH - LOW) * (k < 0 ? 0 : k) / (CONVERSIONS - 1));
        $fclose(record);
        $finish;
    end

endmodule
