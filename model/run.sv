`timescale 1ns / 1ps
`include "ldo_params.svh"

// the model bench's three runs, each written as a table for benches/measure.tcl:
// start-up at 10 uA, the step bench's load step, and VIN swept down at 2 mA
module ldo_run;

    real vin = 1.8;
    real vref = 0.6;
    real iload = 10.0e-6;
    logic en = 1'b0;
    real vout;

    // the step and startup benches load VOUT with 20 pF besides the current sink
    ldo_model #(`LDO_PARAMETERS, .C_LOAD(20.0e-12)) dut (
        .vin(vin), .vref(vref), .iload(iload), .en(en), .vout(vout)
    );

    integer file;
    real start;
    real supply;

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

        // load step: 10 uA to 2 mA in 1 us, 20 us into a 65 us record
        file = $fopen("model_step.dat", "w");
        $fdisplay(file, "time iload vout");
        start = $realtime;
        repeat (65000) begin
            if ($realtime - start < 20000.0)
                iload = 10.0e-6;
            else if ($realtime - start < 21000.0)
                iload = 10.0e-6 + (2.0e-3 - 10.0e-6) * ($realtime - start - 20000.0) / 1000.0;
            else
                iload = 2.0e-3;
            if ((int'($realtime - start) % 10) == 0)
                $fdisplay(file, "%.9e %.9e %.9e", ($realtime - start) * 1.0e-9, iload, vout);
            #1;
        end
        $fclose(file);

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
