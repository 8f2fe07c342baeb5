`timescale 1ns / 1ps
`include "ldo_params.svh"

// the model bench's runs, each written as a table for benches/measure.tcl: start-up at
// 10 uA, the step bench's load step from 10 uA and from 200 uA, and VIN swept down at 2 mA;
// the loadstep bench's release, and its step to 5 mA with RANGE high, are measured here
module ldo_run;

    real vin = 1.8;
    real vref = 0.6;
    real iload = 10.0e-6;
    logic en = 1'b0;
    logic range = 1'b0;
    real vout;

    // the step and startup benches load VOUT with 20 pF besides the current sink
    ldo_model #(`LDO_PARAMETERS, .C_LOAD(20.0e-12)) dut (
        .vin(vin), .vref(vref), .iload(iload), .en(en), .range(range), .vout(vout)
    );

    integer file;
    real start;
    real supply;
    real elapsed;
    real settled;
    real peak;
    real lowest;

    // the step bench's load: from low to 2 mA in 1 us, 20 us into a 65 us record
    task automatic load_step(input string path, input real low);
        file = $fopen(path, "w");
        $fdisplay(file, "time iload vout");
        start = $realtime;
        repeat (65000) begin
            if ($realtime - start < 20000.0)
                iload = low;
            else if ($realtime - start < 21000.0)
                iload = low + (2.0e-3 - low) * ($realtime - start - 20000.0) / 1000.0;
            else
                iload = 2.0e-3;
            if ((int'($realtime - start) % 10) == 0)
                $fdisplay(file, "%.9e %.9e %.9e", ($realtime - start) * 1.0e-9, iload, vout);
            #1;
        end
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("vdd=%f", supply)) begin
            $display("ldo_run: no +vdd= given");
            $fatal(1);
        end
        vin = supply;

        // start-up: EN rises 5 us into a 45 us record, as in the startup bench
        file = $fopen("model_startup.dat", "w");
        $fdisplay(file, "time vout en");
        start = $realtime;
        repeat (4500) begin
            if ($realtime - start >= 5000.0)
                en = 1'b1;
            $fdisplay(file, "%.9e %.9e %.9e", ($realtime - start) * 1.0e-9, vout, en ? vin : 0.0);
            #10;
        end
        $fclose(file);

        load_step("model_step.dat", 10.0e-6);

        // release: the loadstep bench's pulse, 10 uA to 2 mA at 20 us and back 40 us after
        // the top of the edge, in a 110 us record; overshoot over the mean of the 2 us before it
        start = $realtime;
        settled = 0.0;
        peak = 0.0;
        repeat (110000) begin
            elapsed = $realtime - start;
            if (elapsed < 20000.0)
                iload = 10.0e-6;
            else if (elapsed < 21000.0)
                iload = 10.0e-6 + (2.0e-3 - 10.0e-6) * (elapsed - 20000.0) / 1000.0;
            else if (elapsed < 61000.0)
                iload = 2.0e-3;
            else if (elapsed < 62000.0)
                iload = 2.0e-3 - (2.0e-3 - 10.0e-6) * (elapsed - 61000.0) / 1000.0;
            else
                iload = 10.0e-6;
            #1;
            if (elapsed >= 59000.0 && elapsed < 61000.0)
                settled = settled + vout / 2000.0;
            else if (elapsed >= 61000.0 && vout > peak)
                peak = vout;
        end
        $display("release_overshoot_mv = %.6g", 1000.0 * (peak - settled));

        iload = 200.0e-6;
        #20000;
        load_step("model_step_200u.dat", 200.0e-6);

        // the loadstep bench's step with RANGE high, 10 uA to 5 mA in 2.5 us at 20 us, after
        // 300 us for the second segment's gate to join; undershoot below the mean of the
        // 2 us before it
        iload = 10.0e-6;
        range = 1'b1;
        #300000;
        start = $realtime;
        settled = 0.0;
        lowest = vin;
        repeat (30000) begin
            elapsed = $realtime - start;
            if (elapsed < 20000.0)
                iload = 10.0e-6;
            else if (elapsed < 22500.0)
                iload = 10.0e-6 + (5.0e-3 - 10.0e-6) * (elapsed - 20000.0) / 2500.0;
            else
                iload = 5.0e-3;
            #1;
            if (elapsed >= 18000.0 && elapsed < 20000.0)
                settled = settled + vout / 2000.0;
            else if (elapsed >= 20000.0 && vout < lowest)
                lowest = vout;
        end
        $display("undershoot_5ma_mv = %.6g", 1000.0 * (settled - lowest));
        range = 1'b0;
        iload = 2.0e-3;
        #20000;

        // dropout: VIN from 1.6 V down to 1.1 V at 2 mA, 1 mV a microsecond
        file = $fopen("model_dropout.dat", "w");
        $fdisplay(file, "vin vout");
        vin = 1.6;
        #20000;
        repeat (500) begin
            $fdisplay(file, "%.9e %.9e", vin, vout);
            vin = vin - 1.0e-3;
            #1000;
        end
        $fclose(file);
        $finish;
    end

endmodule
