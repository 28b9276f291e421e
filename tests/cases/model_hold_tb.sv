// =============================================================================
// model_hold_tb.sv  charge hold, residue and trim of the stage model
// =============================================================================

`timescale 1ns / 1ps

module model_hold_tb;

    real        vin = 1.20, vcmx = 0.80, vrefp = 1.05, vrefm = 0.85, vrefn = 0.65, vnpre = 0.85;
    real        vout;
    logic       s_in, s_fb, s_rp, s_rm, s_rn, s_nx;
    logic [2:0] tr;
    real        qx, qo, qb, expected, v2_before, vout_before;
    int         checks = 0, failures = 0;

    elacas_model stage (.*);

    task automatic check(string what, bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0t %s", $realtime, what);
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0 ? -value : value;
    endfunction

    initial begin
        tr = 3'd4;
        {s_in, s_fb, s_rp, s_rm, s_rn, s_nx} = 6'b110000;
        #45ns s_fb = 1'b0;
        #1ns  s_in = 1'b0;

        // every switch open, with the input and references moving
        qx = stage.qx;
        qb = stage.qb;
        vin = 0.50;
        vrefp = 0.90;
        #20ns;
        check("charge on x held", magnitude(stage.qx - qx) < 1e-20);
        check("charge on cb held", magnitude(stage.qb - qb) < 1e-20);

        // phase 2 from VREFP, restored
        vrefp = 1.05;
        s_rp = 1'b1;
        #45ns;
        expected = 0.80 + 2.0 * (1.20 - 1.05);
        check($sformatf("residue %.5f V, expected %.5f V", vout, expected), magnitude(vout - expected) < 2e-3);

        // the next stage's capacitor brings its charge at vnpre as s_nx
        // closes, pulling vout towards vnpre, and takes its charge at vout
        // as s_nx opens; one 10 ps step of the stage's current moves the
        // charge by far less than the 2% allowed
        qo = stage.qo;
        vout_before = vout;
        s_nx = 1'b1;
        #0.005ns;
        check($sformatf("charge on vout %.4g C after s_nx closes, expected %.4g C", stage.qo, qo + stage.CN * vnpre),
              magnitude(stage.qo - qo - stage.CN * vnpre) < 0.02 * stage.CN * vnpre);
        check("vout moved towards vnpre by more than 50 mV", vout_before - vout > 0.05);
        #45ns;
        qo = stage.qo;
        vout_before = vout;
        s_nx = 1'b0;
        #0.005ns;
        check($sformatf("charge on vout %.4g C after s_nx opens, expected %.4g C", stage.qo, qo - stage.CN * vout_before),
              magnitude(stage.qo - qo + stage.CN * vout_before) < 0.02 * stage.CN * vout_before);

        // CC carries vout's level onto v2 as S_fb closes
        s_rp = 1'b0;
        #1ns;
        v2_before = stage.v2;
        vout_before = vout;
        s_fb = 1'b1;
        #0.05ns;
        expected = (stage.C2 * v2_before + stage.CC * (vout_before - stage.V2OP)) / (stage.C2 + stage.CC);
        check($sformatf("v2 %.6f V after CC, expected %.6f V", stage.v2, expected), magnitude(stage.v2 - expected) < 2e-4);
        check("CC moved v2 by more than 1 mV", magnitude(stage.v2 - v2_before) > 1e-3);
        s_fb = 1'b0;

        // OTA3 follows the trim code: tail (7 + code) / 11 at CODE 4
        tr = 3'd0;
        #1ns check($sformatf("code 0 tail scale %.4f", stage.tail3), magnitude(stage.tail3 - 7.0 / 11.0) < 1e-9);
        tr = 3'd7;
        #1ns check($sformatf("code 7 tail scale %.4f", stage.tail3), magnitude(stage.tail3 - 14.0 / 11.0) < 1e-9);
        tr = 3'bx01;
        #1ns check("an unknown code keeps code 7", magnitude(stage.tail3 - 14.0 / 11.0) < 1e-9);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
