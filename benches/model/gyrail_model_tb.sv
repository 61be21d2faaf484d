// gyrail_model driven through one scenario, chosen by +case=NAME
//
// step_high  0.1 to 3 mA in 100 ns, high range
// step_low   1 to 50 uA in 1 us, low range
// range      range up and down at 50 uA, sequencer at 20 MHz
// trace      1 ms of sensor-core activity with range changes
// psrr       supply ripple at +freq=HZ, high range at 3 mA
//
// VCORE goes to +wave=FILE as "time value" rows from +from=SECONDS, every
// +every=SECONDS; the sequencer's edges go to the log as "event" lines.

`timescale 1ns / 1ps

module gyrail_model_tb;

    parameter real STEP_NS = 0.5;

    real  vin, vref, ibias, iload, vcore;
    logic en, clk, rst_n, range_req, range_ack, range_busy;

    gyrail_model #(.STEP_NS(STEP_NS)) dut (
        .vin(vin), .vref(vref), .ibias(ibias), .iload(iload), .en(en), .clk(clk), .rst_n(rst_n),
        .range_req(range_req), .range_ack(range_ack), .range_busy(range_busy), .vcore(vcore)
    );

    typedef enum int {STEP_HIGH, STEP_LOW, RANGE, TRACE, PSRR} scenario_t;

    scenario_t scenario;
    string     wave_name;
    real   vdd, t_from, t_every, t_next, freq;
    int    wave;
    bit    ripple;

    // piecewise-linear load: ramp from the present value to `target` over `ramp` s
    real load_from, load_to, load_start, load_edge;

    task automatic ramp_load(input real target, input real ramp);
        load_from  = iload;
        load_to    = target;
        load_start = $realtime * 1e-9;
        load_edge  = ramp;
    endtask

    task automatic wait_s(input real seconds);
        #(seconds * 1e9);
    endtask

    // 20 MHz sequencer clock
    initial clk = 1'b0;
    always #25 clk = ~clk;

    // load and supply, on the model's own step
    always #(STEP_NS) begin : drive
        real t, frac;
        t = $realtime * 1e-9;
        frac = (load_edge > 0.0) ? (t - load_start) / load_edge : 1.0;
        if (frac > 1.0)
            frac = 1.0;
        if (frac < 0.0)
            frac = 0.0;
        iload = load_from + (load_to - load_from) * frac;
        if (ripple)
            vin = vdd + 10e-3 * $sin(2.0 * 3.14159265358979 * freq * t);
        if (wave != 0 && t >= t_next && t >= t_from) begin
            $fwrite(wave, "%.9e %.9e\n", t, vcore);
            t_next = t + t_every;
        end
    end

    // sequencer edges
    always @(dut.bias_hi or dut.segl_en or dut.segs_off or range_ack)
        $display("event %.9e %0d%0d%0d %0d", $realtime * 1e-9, dut.bias_hi, dut.segl_en, dut.segs_off, range_ack);

    initial begin
        // Icarus 13 miscompares strings in a case statement, so the scenario is
        // read as an enum
        if ($test$plusargs("case=step_high"))
            scenario = STEP_HIGH;
        else if ($test$plusargs("case=step_low"))
            scenario = STEP_LOW;
        else if ($test$plusargs("case=range"))
            scenario = RANGE;
        else if ($test$plusargs("case=trace"))
            scenario = TRACE;
        else if ($test$plusargs("case=psrr"))
            scenario = PSRR;
        else
            $fatal(1, "no known +case given");
        if (!$value$plusargs("vdd=%f", vdd))
            vdd = 3.0;
        if (!$value$plusargs("from=%f", t_from))
            t_from = 0.0;
        if (!$value$plusargs("every=%f", t_every))
            t_every = 5e-9;
        if (!$value$plusargs("freq=%f", freq))
            freq = 1e4;
        wave = 0;
        t_next = 0.0;
        ripple = (scenario == PSRR);
        if ($value$plusargs("wave=%s", wave_name)) begin
            wave = $fopen(wave_name, "w");
            if (wave == 0)
                $fatal(1, "cannot write %s", wave_name);
        end

        vin = vdd;
        vref = 0.6;
        ibias = 100e-9;
        iload = 0.0;
        load_from = 0.0;
        load_to = 0.0;
        load_start = 0.0;
        load_edge = 0.0;
        en = 1'b1;
        rst_n = 1'b0;
        range_req = 1'b0;
        #100 rst_n = 1'b1;

        case (scenario)
            STEP_HIGH: begin
                ramp_load(0.1e-3, 0.0);
                range_req = 1'b1;
                wait_s(300e-6);
                $display("t_step = %.9e", $realtime * 1e-9);
                ramp_load(3e-3, 100e-9);
                wait_s(40e-6);
            end
            STEP_LOW: begin
                ramp_load(1e-6, 0.0);
                wait_s(300e-6);
                $display("t_step = %.9e", $realtime * 1e-9);
                ramp_load(50e-6, 1e-6);
                wait_s(180e-6);
            end
            RANGE: begin
                ramp_load(50e-6, 0.0);
                wait_s(300e-6);
                $display("t_up = %.9e", $realtime * 1e-9);
                range_req = 1'b1;
                wait_s(135e-6);
                $display("t_down = %.9e", $realtime * 1e-9);
                range_req = 1'b0;
                wait_s(135e-6);
                $display("t_end = %.9e", $realtime * 1e-9);
            end
            TRACE: begin
                // sleep, wake into the high range, active bursts, back to sleep
                ramp_load(5e-6, 0.0);
                wait_s(150e-6);
                ramp_load(50e-6, 1e-6);
                wait_s(50e-6);
                range_req = 1'b1;
                wait_s(50e-6);
                ramp_load(3e-3, 100e-9);
                wait_s(100e-6);
                ramp_load(0.5e-3, 100e-9);
                wait_s(100e-6);
                ramp_load(2e-3, 100e-9);
                wait_s(100e-6);
                ramp_load(50e-6, 100e-9);
                wait_s(100e-6);
                range_req = 1'b0;
                wait_s(100e-6);
                ramp_load(1e-6, 1e-6);
                wait_s(100e-6);
                ramp_load(50e-6, 1e-6);
                wait_s(100e-6);
                ramp_load(5e-6, 1e-6);
                wait_s(100e-6);
            end
            PSRR: begin
                ramp_load(0.1e-3, 0.0);
                range_req = 1'b1;
                wait_s(200e-6);
                ramp_load(3e-3, 1e-6);
                wait_s(100e-6);
                $display("t_ripple = %.9e", $realtime * 1e-9);
                wait_s(1.0 / freq > 20e-6 ? 1.0 / freq : 20e-6);
            end
        endcase
        $display("t_end_run = %.9e", $realtime * 1e-9);
        if (wave != 0)
            $fclose(wave);
        $finish;
    end

endmodule
