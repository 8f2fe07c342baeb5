`timescale 1ns / 1ps

module ldo_model #(
    // defaults: the tt parameters of ldo_tt.svh, to four digits

    // divider
    parameter real BETA = 0.5,
    parameter real R_DIV = 2.674e5,

    // pass device: source-gate voltage at 12 uA, 200 uA and 2 mA
    parameter real VSG_LOW = 0.5071,
    parameter real VSG_MID = 0.6893,
    parameter real VSG_HIGH = 0.837,

    // driver: node I and gate voltage at the same three currents
    parameter real VI_LOW = 1.202,
    parameter real VI_MID = 0.9897,
    parameter real VI_HIGH = 0.7834,
    parameter real VG_LOW = 1.293,
    parameter real VG_MID = 1.111,
    parameter real VG_HIGH = 0.963,

    // drop across the pass device with node I at the edge of dropout, same three currents
    parameter real DROP_LOW = 0.000294,
    parameter real DROP_MID = 0.004858,
    parameter real DROP_HIGH = 0.04432,

    // error amplifier: transconductance at its standing tail, the input offset that holds
    // node I at each of the three levels, and the pass device's tap into the tail
    parameter real GM = 1.532e-5,
    parameter real VOS_LOW = 0.000537,
    parameter real VOS_MID = 0.0003104,
    parameter real VOS_HIGH = 0.000207,
    parameter real I_TAIL = 1.391e-6,
    parameter real TAIL_RATIO = 0.003657,

    // capacitance at VOUT (on chip and load), node I, and Cc seen through the buffer
    parameter real C_OUT = 1.007e-10,
    parameter real C_LOAD = 0.0,
    parameter real C_NODE = 3.812e-12,
    parameter real C_COUPLE = 3.007e-12,

    // buffer: VOUT less X with its sink at the tap's share of 12 uA, 200 uA and 2 mA
    parameter real SHIFT_LOW = 0.6054,
    parameter real SHIFT_MID = 0.6398,
    parameter real SHIFT_HIGH = 0.7133,

    // 5 mA range, both pass segments on one gate: pass current, node I, gate and drop at
    // 12 uA, 200 uA and 5 mA, and the tail tap's share of the load
    parameter real WIDE_I_LOW = 12.0e-6,
    parameter real WIDE_I_MID = 200.0e-6,
    parameter real WIDE_I_HIGH = 5.0e-3,
    parameter real WIDE_VSG_LOW = 0.4661,
    parameter real WIDE_VSG_MID = 0.6439,
    parameter real WIDE_VSG_HIGH = 0.852,
    parameter real WIDE_VI_LOW = 1.214,
    parameter real WIDE_VI_MID = 1.029,
    parameter real WIDE_VI_HIGH = 0.7814,
    parameter real WIDE_VG_LOW = 1.334,
    parameter real WIDE_VG_MID = 1.156,
    parameter real WIDE_VG_HIGH = 0.948,
    parameter real WIDE_DROP_LOW = 0.000143,
    parameter real WIDE_DROP_MID = 0.00237,
    parameter real WIDE_DROP_HIGH = 0.05241,
    parameter real WIDE_TAIL_RATIO = 0.002491,

    // time constant of the second segment's gate on its link to the first one's, in seconds
    parameter real T_LINK = 2.921e-5,

    // the release detector ties the second segment's gate to the gate once the gate stands this
    // far above it (the detector pair's 1:4 ratio in ldo_pass)
    parameter real RELEASE_STEP = 0.05,

    // the rejoin detector puts its resistor beside the link once the segment's gate stands
    // RELEASE_STEP above the gate (the mirrored pair), and the link's time constant falls to this
    // share of T_LINK: 1000 um of res_high_po beside 13440 um, at the same width (ldo_pass)
    parameter real REJOIN_SHARE = 1000.0 / 14440.0,

    parameter real STEP_NS = 1.0
) (
    input real vin,
    input real vref,
    input real iload,
    input logic en,
    input logic range,
    output real vout
);

    localparam real I_LOW = 12.0e-6;
    localparam real I_MID = 200.0e-6;
    localparam real I_HIGH = 2.0e-3;

    typedef enum {OFF, DELAY, RAMP, REGULATE} mode_t;

    mode_t mode = OFF;
    real vi = 0.0;
    real vg = 0.0;
    real ip = 0.0;
    real iamp = 0.0;
    real itail = 0.0;
    real shift = 0.0;
    real lift = 0.0;
    real t_enable = 0.0;
    real vg2 = 0.0;

    // the table of the selected range; anything but a high range input selects 2 mA
    function automatic real pick(input real narrow, input real wide);
        return range === 1'b1 ? wide : narrow;
    endfunction

    function automatic real segment(input real x, input real x0, input real x1,
                                    input real y0, input real y1);
        return y0 + (x - x0) * (y1 - y0) / (x1 - x0);
    endfunction

    // a table of three points, linear between them and on past the ends; the middle point
    // splits the segments whichever way x runs
    function automatic real table3(input real x, input real x0, input real x1, input real x2,
                                   input real y0, input real y1, input real y2);
        if ((x - x1) * (x0 - x1) > 0.0)
            return segment(x, x1, x0, y1, y0);
        return segment(x, x2, x1, y2, y1);
    endfunction

    // pass current against source-gate voltage, exponential between the table's points;
    // above the top point it goes on at the slope it has there, since the exponential would run away
    function automatic real pass_current(input real vsg);
        real i_mid, i_high, vsg_mid, vsg_high, slope;
        i_mid = pick(I_MID, WIDE_I_MID);
        i_high = pick(I_HIGH, WIDE_I_HIGH);
        vsg_mid = pick(VSG_MID, WIDE_VSG_MID);
        vsg_high = pick(VSG_HIGH, WIDE_VSG_HIGH);
        if (vsg < vsg_high)
            return $exp(table3(vsg, pick(VSG_LOW, WIDE_VSG_LOW), vsg_mid, vsg_high,
                               $ln(pick(I_LOW, WIDE_I_LOW)), $ln(i_mid), $ln(i_high)));
        slope = i_high * ($ln(i_high) - $ln(i_mid)) / (vsg_high - vsg_mid);
        return i_high + slope * (vsg - vsg_high);
    endfunction

    // with RANGE high each segment carries half of what the pair would at its own gate
    function automatic real output_current(input real gate_one, input real gate_two);
        if (range === 1'b1)
            return 0.5 * (pass_current(vin - gate_one) + pass_current(vin - gate_two));
        return pass_current(vin - gate_one);
    endfunction

    // follower: gate against node I
    function automatic real gate(input real v);
        return table3(v, pick(VI_LOW, WIDE_VI_LOW), pick(VI_MID, WIDE_VI_MID), pick(VI_HIGH, WIDE_VI_HIGH),
                      pick(VG_LOW, WIDE_VG_LOW), pick(VG_MID, WIDE_VG_MID), pick(VG_HIGH, WIDE_VG_HIGH));
    endfunction

    function automatic real node_for_current(input real i);
        real vsg;
        vsg = table3($ln(i > 1.0e-9 ? i : 1.0e-9),
                     $ln(pick(I_LOW, WIDE_I_LOW)), $ln(pick(I_MID, WIDE_I_MID)), $ln(pick(I_HIGH, WIDE_I_HIGH)),
                     pick(VSG_LOW, WIDE_VSG_LOW), pick(VSG_MID, WIDE_VSG_MID), pick(VSG_HIGH, WIDE_VSG_HIGH));
        return table3(vin - vsg,
                      pick(VG_LOW, WIDE_VG_LOW), pick(VG_MID, WIDE_VG_MID), pick(VG_HIGH, WIDE_VG_HIGH),
                      pick(VI_LOW, WIDE_VI_LOW), pick(VI_MID, WIDE_VI_MID), pick(VI_HIGH, WIDE_VI_HIGH));
    endfunction

    // drop across the pass device at the edge of dropout
    function automatic real drop(input real i);
        return table3(i, pick(I_LOW, WIDE_I_LOW), pick(I_MID, WIDE_I_MID), pick(I_HIGH, WIDE_I_HIGH),
                      pick(DROP_LOW, WIDE_DROP_LOW), pick(DROP_MID, WIDE_DROP_MID), pick(DROP_HIGH, WIDE_DROP_HIGH));
    endfunction

    // input offset against node I
    function automatic real offset(input real v);
        return table3(v, VI_LOW, VI_MID, VI_HIGH, VOS_LOW, VOS_MID, VOS_HIGH);
    endfunction

    // the second segment's tail tap is a quarter of the first one's ratio
    function automatic real tail(input real i);
        return I_TAIL + pick(TAIL_RATIO, WIDE_TAIL_RATIO) * i;
    endfunction

    // buffer level shift against the pass current, linear in its logarithm (the follower
    // runs in weak inversion)
    function automatic real buffer_shift(input real i);
        return table3($ln(i > 1.0e-9 ? i : 1.0e-9), $ln(I_LOW), $ln(I_MID), $ln(I_HIGH),
                      SHIFT_LOW, SHIFT_MID, SHIFT_HIGH);
    endfunction

    function automatic real set_point(input real i);
        return (vref + offset(node_for_current(i))) / BETA;
    endfunction

    // enable
    always @(en) begin
        if (en === 1'b1) begin
            mode = DELAY;
            t_enable = $realtime;
        end else begin
            mode = OFF;
        end
    end

    // node I slews from VIN to the level that carries the load, at the standing tail;
    // the Miller loop then ramps VOUT at the tail current over Cc
    function automatic real enable_delay_ns();
        return 1.0e9 * C_NODE * (vin - node_for_current(iload + 1.0e-9)) / I_TAIL;
    endfunction

    function automatic real slew();
        return tail(iload) / C_COUPLE;
    endfunction

    real dt;
    real dvout;
    real ceiling;
    real target;

    initial begin
        vout = 0.0;
        dt = STEP_NS * 1.0e-9;
        forever begin
            #(STEP_NS);
            case (mode)
                OFF: begin
                    vout = 0.0;
                    vi = vin;
                end

                DELAY: begin
                    vout = 0.0;
                    if ($realtime - t_enable >= enable_delay_ns())
                        mode = RAMP;
                end

                RAMP: begin
                    target = set_point(iload + vout / R_DIV);
                    ceiling = vin - drop(iload);
                    if (target > ceiling)
                        target = ceiling;
                    vout = vout + slew() * dt;
                    if (vout >= target) begin
                        vout = target;
                        vi = node_for_current(iload + vout / R_DIV);
                        shift = buffer_shift(iload + vout / R_DIV);
                        vg2 = range === 1'b1 ? gate(vi) : vin;
                        mode = REGULATE;
                    end
                end

                REGULATE: begin
                    // output node; the second segment's gate is held at VIN with RANGE low,
                    // trails the gate through its link with RANGE high, is tied to the gate by
                    // the release detector, and comes down faster while the rejoin detector acts
                    vg = gate(vi);
                    if (range !== 1'b1)
                        vg2 = vin;
                    else if (vg - vg2 > RELEASE_STEP)
                        vg2 = vg;
                    else if (vg2 - vg > RELEASE_STEP)
                        vg2 = vg2 + (vg - vg2) * dt / (T_LINK * REJOIN_SHARE);
                    else
                        vg2 = vg2 + (vg - vg2) * dt / T_LINK;
                    ip = output_current(vg, vg2);
                    dvout = (ip - iload - vout / R_DIV) * dt / (C_OUT + C_LOAD);

                    // buffer: its sink is a tap of the pass current, so X sits closer to VOUT
                    // as the pass device turns off. The follower pulls X up at once, and lifts
                    // node I through Cc by that much more than VOUT rose; it pulls X down only
                    // at its sink current, so a growing shift is left to the loop.
                    lift = shift - buffer_shift(ip);
                    if (lift < 0.0)
                        lift = 0.0;
                    shift = buffer_shift(ip);

                    // node I: X couples at unity through Cc, and the amplifier adds its
                    // tanh-limited current, scaled with the adaptive tail
                    itail = tail(ip);
                    iamp = itail * $tanh(GM / I_TAIL * (BETA * vout - vref - offset(vi)));
                    vi = vi + dvout + lift + iamp * dt / C_NODE;
                    vout = vout + dvout;

                    // dropout; node I is not held at ground here, because the gate tables
                    // come from saturation and the drop table alone must set VOUT
                    ceiling = vin - drop(iload);
                    if (vout > ceiling)
                        vout = ceiling;
                    if (vi > vin)
                        vi = vin;
                end
            endcase
        end
    end

endmodule
