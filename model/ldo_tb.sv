`timescale 1ns / 1ps
`include "ldo_tt.svh"

// expected values: the transistor figures at tt from the dc and startup benches
// (`signoff sim signoff/ldo.toml BENCH --corner tt --samples 0`) on the cells committed with these
// two files (extracted core), and the block benches, step bench and loadstep bench of the model
// bench at tt that wrote ldo_tt.svh
module ldo_tb;

    localparam real VOUT_10U = 1.20105;        // dc bench, 10 uA
    localparam real VOUT_2M = 1.200423;        // dc bench, 2 mA
    localparam real VOUT_1V6_2M = 1.200377;    // dc bench, 1.6 V and 2 mA
    localparam real DROP_2M = 46.982e-3;       // drop bench, node I at the edge of dropout, 2 mA
    localparam real UNDERSHOOT = 218.68e-3;    // step bench of the model bench, 10 uA to 2 mA in 1 us
    localparam real STARTUP_10U = 6.1815e3;    // startup bench, 10 uA, in ns
    localparam real RELEASE = 151.72e-3;       // loadstep bench of the model bench, 2 mA to 10 uA in 1 us
    localparam real DROP_5M = 52.409e-3;       // drop bench with RANGE high, node I at the edge of dropout, 5 mA
    localparam real UNDERSHOOT_5MA = 238.44e-3;  // loadstep bench of the model bench, RANGE high, 10 uA to 5 mA in 2.5 us

    real vin = 1.8;
    real vref = 0.6;
    real iload = 10.0e-6;
    logic en;
    logic range = 1'b0;
    real vout;
    real vout_open;

    ldo_model #(`LDO_PARAMETERS, .C_LOAD(20.0e-12)) dut (
        .vin(vin), .vref(vref), .iload(iload), .en(en), .range(range), .vout(vout)
    );

    // the same model with its range input left open, which must read as range low
    ldo_model #(`LDO_PARAMETERS, .C_LOAD(20.0e-12)) open_range (
        .vin(vin), .vref(vref), .iload(iload), .en(en), .vout(vout_open)
    );

    integer errors = 0;
    real start_level;
    real lowest;
    real highest;
    real t_enable;

    task automatic check(input string what, input real value, input real expected, input real tolerance);
        if (value != value || value < expected - tolerance || value > expected + tolerance) begin
            $display("FAIL %s: %g, expected %g within %g", what, value, expected, tolerance);
            errors = errors + 1;
        end else begin
            $display("ok   %s: %g", what, value);
        end
    endtask

    // no unknown or undefined output at any time
    always #10 begin
        if (vout != vout) begin
            $display("FAIL vout is not a number at %t", $realtime);
            errors = errors + 1;
        end
    end

    // compared until range first rises
    integer range_errors = 0;
    bit range_compared = 1'b1;
    always #10 begin
        if (range_compared && vout_open != vout && range_errors == 0) begin
            $display("FAIL range open reads %g, range low %g, at %t", vout_open, vout, $realtime);
            range_errors = 1;
            errors = errors + 1;
        end
    end

    initial begin
        // power-up with EN undriven, then low
        #2000;
        check("vout, EN unknown", vout, 0.0, 0.0);
        en = 1'b0;
        #2000;
        check("vout, EN low", vout, 0.0, 0.0);

        // start-up at 10 uA: not up at half the transistors' time, within 2% at 1.3 times it
        en = 1'b1;
        t_enable = $realtime;
        #(0.5 * STARTUP_10U);
        if (vout > 0.98 * VOUT_10U) begin
            $display("FAIL vout is up %g ns after EN", $realtime - t_enable);
            errors = errors + 1;
        end
        #(0.8 * STARTUP_10U);
        check("vout 1.3 start-up times after EN", vout, VOUT_10U, 0.02 * VOUT_10U);
        #20000;
        check("vout at 10 uA", vout, VOUT_10U, 2.0e-3);

        // load step 10 uA to 2 mA in 1 us; the model must agree within 20%
        start_level = vout;
        lowest = vout;
        for (int k = 0; k < 1000; k++) begin
            iload = 10.0e-6 + (2.0e-3 - 10.0e-6) * k / 1000.0;
            #1;
            lowest = vout < lowest ? vout : lowest;
        end
        iload = 2.0e-3;
        repeat (10000) begin
            #1;
            lowest = vout < lowest ? vout : lowest;
        end
        check("undershoot", start_level - lowest, UNDERSHOOT, 0.2 * UNDERSHOOT);
        #30000;
        check("vout at 2 mA", vout, VOUT_2M, 2.0e-3);

        // release 2 mA to 10 uA in 1 us, then back to 2 mA; within 20% as well
        start_level = vout;
        highest = vout;
        for (int k = 0; k < 1000; k++) begin
            iload = 2.0e-3 - (2.0e-3 - 10.0e-6) * k / 1000.0;
            #1;
            highest = vout > highest ? vout : highest;
        end
        iload = 10.0e-6;
        repeat (20000) begin
            #1;
            highest = vout > highest ? vout : highest;
        end
        check("release overshoot", highest - start_level, RELEASE, 0.2 * RELEASE);
        iload = 2.0e-3;
        #30000;
        check("vout at 2 mA after the release", vout, VOUT_2M, 2.0e-3);

        // range high and back low at 2 mA
        range_compared = 1'b0;
        range = 1'b1;
        #30000;
        check("vout at 2 mA, range high", vout, VOUT_2M, 2.0e-3);
        range = 1'b0;
        #30000;
        check("vout at 2 mA, range low again", vout, VOUT_2M, 2.0e-3);

        // range high at 10 uA, with 300 us for the second segment's gate to join, then the
        // step to 5 mA in 2.5 us; within 20% of the transistors
        range = 1'b1;
        iload = 10.0e-6;
        #300000;
        start_level = vout;
        lowest = vout;
        for (int k = 0; k < 2500; k++) begin
            iload = 10.0e-6 + (5.0e-3 - 10.0e-6) * k / 2500.0;
            #1;
            lowest = vout < lowest ? vout : lowest;
        end
        iload = 5.0e-3;
        repeat (10000) begin
            #1;
            lowest = vout < lowest ? vout : lowest;
        end
        check("undershoot to 5 mA, range high", start_level - lowest, UNDERSHOOT_5MA, 0.2 * UNDERSHOOT_5MA);
        #50000;

        // VIN 10 mV short of VOUT plus the drop at 5 mA
        vin = 1.2 + DROP_5M - 10.0e-3;
        #50000;
        check("vout below VIN less the drop at 5 mA, range high", vout, vin - DROP_5M, 1.0e-3);
        vin = 1.8;
        iload = 2.0e-3;
        range = 1'b0;
        #30000;

        // 1.6 V at 2 mA, then VIN 10 mV above the drop
        vin = 1.6;
        #20000;
        check("vout at 1.6 V and 2 mA", vout, VOUT_1V6_2M, 2.0e-3);
        vin = 1.2 + DROP_2M - 10.0e-3;
        #50000;
        check("vout below VIN less the drop", vout, vin - DROP_2M, 1.0e-3);

        // shutdown
        en = 1'b0;
        #100;
        check("vout after EN falls", vout, 0.0, 0.0);

        if (errors == 0)
            $display("PASS ldo_tb");
        else
            $display("FAIL ldo_tb: %0d errors", errors);
        $finish;
    end

endmodule
