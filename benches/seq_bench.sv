// Self-checking bench of the range sequencer inside the regulator's model
//
// A cycle model of the sequence, written as a level that walks one step at a
// time towards the synchronised request, is the reference for every output on
// every falling clock edge. The model's VCORE must stay inside 1.14 to 1.26 V
// once it has woken. Failures and unknown outputs are printed as figures.

`timescale 1ns / 1ps

module gyrail_seq_bench;

    localparam int BIAS_WAIT = 200;
    localparam int HAND_WAIT = 100;
    localparam int SEG_WAIT  = 200;
    localparam real PERIOD_NS = 50.0;
    localparam real VCORE_MIN = 1.14;
    localparam real VCORE_MAX = 1.26;

    // Macro pins
    real  vin   = 3.0;
    real  vref  = 0.6;
    real  ibias = 100e-9;
    real  iload = 1e-6;
    logic en    = 1'b1;
    logic rst_n = 1'b1;
    logic range_req = 1'b1;
    logic clk;
    logic range_ack;
    logic range_busy;
    real  vcore;

    // Clock, gated like the core's own clock gate
    logic clk_free = 1'b0;
    logic gate_by_busy = 1'b0;
    logic gate_open;

    always #(PERIOD_NS / 2) clk_free = ~clk_free;

    always @(clk_free or range_busy or gate_by_busy)
        if (!clk_free) gate_open = !gate_by_busy || range_busy;

    assign clk = clk_free & gate_open;

    gyrail_model dut (
        .vin(vin), .vref(vref), .ibias(ibias), .iload(iload), .en(en),
        .clk(clk), .rst_n(rst_n), .range_req(range_req),
        .range_ack(range_ack), .range_busy(range_busy), .vcore(vcore)
    );

    wire bias_hi  = dut.sequencer.bias_hi;
    wire segl_en  = dut.sequencer.segl_en;
    wire segs_off = dut.sequencer.segs_off;
    wire [4:0] outputs = {bias_hi, segl_en, segs_off, range_ack, range_busy};

    // Failure count
    int failures = 0;
    int unknown_outputs = 0;
    int edges = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    // Reference sequence
    // Level 0 is 0/0/0, 1 is BIAS_HI, 2 adds SEGL_EN, 3 adds SEGS_OFF and RANGE_ACK.
    logic ref_meta, ref_sync;
    int   level;
    int   elapsed;
    int   last_wait;

    function automatic int step_wait(input int from, input int to);
        if (from == 0 && to == 1) return BIAS_WAIT;
        if (from == 1 && to == 2) return HAND_WAIT;
        if (from == 3 && to == 2) return HAND_WAIT;
        if (from == 2 && to == 1) return SEG_WAIT;
        return 0;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_meta  <= 1'b0;
            ref_sync  <= 1'b0;
            level     <= 0;
            elapsed   <= 1000;
            last_wait <= 0;
        end else begin
            int target;
            target = ref_sync ? 3 : 0;
            if (elapsed + 1 >= last_wait && level != target) begin
                int next;
                next = (target > level) ? level + 1 : level - 1;
                last_wait <= step_wait(level, next);
                level     <= next;
                elapsed   <= 0;
            end else begin
                elapsed <= (elapsed < 1000) ? elapsed + 1 : elapsed;
            end
            ref_meta <= range_req;
            ref_sync <= ref_meta;
        end
    end

    function automatic logic [3:0] level_outputs(input int lvl);
        case (lvl)
            0: return 4'b0000;
            1: return 4'b1000;
            2: return 4'b1100;
            default: return 4'b1111;
        endcase
    endfunction

    function automatic logic busy_expected();
        logic [3:0] state;
        logic wait_runs;
        logic settled;
        state = level_outputs(level);
        wait_runs = (elapsed < last_wait - 1);
        settled = (state == {4{range_req}}) && (state == {4{ref_meta}}) && (state == {4{ref_sync}});
        return wait_runs || !settled;
    endfunction

    // Output trace, for comparing the routed netlist with the RTL
    int trace_file = 0;
    string trace_name;

    initial
        if ($value$plusargs("trace=%s", trace_name))
            trace_file = $fopen(trace_name, "w");

    // Checks on every falling edge
    // Icarus 13 miscounts $countones of an expression, so the one-hot test is spelled out.
    logic [3:0] last_drive = 4'b0000;
    logic [2:0] changed;

    logic reset_seen = 1'b0;

    always @(negedge rst_n) reset_seen = 1'b1;

    always @(negedge clk_free) begin
        if (!reset_seen) begin
            // before the first reset the flops hold no value yet
        end else if ((^outputs) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us: outputs %b", $realtime / 1000.0, outputs);
        end else if (rst_n) begin
            edges++;
            if ({bias_hi, segl_en, segs_off, range_ack} !== level_outputs(level))
                fail($sformatf("outputs %b, reference %b", {bias_hi, segl_en, segs_off, range_ack},
                               level_outputs(level)));
            if (range_busy !== busy_expected())
                fail($sformatf("RANGE_BUSY %b, definition gives %b", range_busy, busy_expected()));
            if (segl_en && !bias_hi)
                fail("SEGL_EN high while BIAS_HI is low");
            if (segs_off && !segl_en)
                fail("SEGS_OFF high while SEGL_EN is low");
            if (range_ack !== segs_off)
                fail("RANGE_ACK differs from SEGS_OFF");
            changed = {bias_hi, segl_en, segs_off} ^ last_drive[3:1];
            if (changed != 3'b000 && (changed & (changed - 3'd1)) != 3'b000)
                fail("two drive outputs changed on one edge");
            if (!range_busy && {bias_hi, segl_en, segs_off, range_ack} !== {4{range_req}})
                fail("RANGE_BUSY low with the request not served");
        end
        last_drive = {bias_hi, segl_en, segs_off, range_ack};
        if (trace_file != 0)
            $fdisplay(trace_file, "%0d %b %b", edges, range_req, outputs);
    end


    // Reset behaviour, asynchronous and before any edge
    initial begin
        #5 rst_n = 1'b0;
        #1;
        if ((^outputs) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0.3f us: outputs %b in reset", $realtime / 1000.0, outputs);
        end
        if ({bias_hi, segl_en, segs_off, range_ack} !== 4'b0000)
            fail("outputs not low in reset");
    end

    // Edge times of the drive outputs
    realtime t_bias_up, t_segl_up, t_segs_up, t_segs_down, t_segl_down, t_bias_down, t_ack_down;

    always @(posedge bias_hi)   t_bias_up = $realtime;
    always @(posedge segl_en)   t_segl_up = $realtime;
    always @(posedge segs_off)  t_segs_up = $realtime;
    always @(negedge segs_off)  t_segs_down = $realtime;
    always @(negedge segl_en)   t_segl_down = $realtime;
    always @(negedge bias_hi)   t_bias_down = $realtime;
    always @(negedge range_ack) t_ack_down = $realtime;

    // VCORE window
    logic watch_vcore = 1'b0;
    logic outside = 1'b0;
    real  vcore_min = 10.0;
    real  vcore_max = -10.0;

    always #10 begin
        if (watch_vcore) begin
            if (vcore < vcore_min) vcore_min = vcore;
            if (vcore > vcore_max) vcore_max = vcore;
            if ((vcore < VCORE_MIN || vcore > VCORE_MAX) && !outside)
                fail($sformatf("VCORE %0.4f V outside 1.14 to 1.26 V", vcore));
            outside = (vcore < VCORE_MIN || vcore > VCORE_MAX);
        end
    end

    // Stimulus helpers
    task automatic cycles(input int count);
        repeat (count) @(posedge clk_free);
        #13;
    endtask

    task automatic request(input logic value);
        range_req = value;
        #1;
        if ({bias_hi, segl_en, segs_off, range_ack} !== {4{value}} && !range_busy)
            fail("RANGE_BUSY low straight after a request it has not served");
    endtask

    task automatic settle(input int limit);
        int count;
        count = 0;
        while ((range_busy || {bias_hi, segl_en, segs_off, range_ack} !== {4{range_req}})
               && count < limit) begin
            @(posedge clk_free);
            count++;
        end
        #13;
        if (count >= limit)
            fail($sformatf("request %b not served within %0d cycles", range_req, limit));
    endtask

    task automatic ramp_load(input real to, input real time_us);
        real from;
        int  steps;
        from = iload;
        steps = int'(time_us * 10);
        for (int i = 1; i <= steps; i++) begin
            #100;
            iload = from + (to - from) * i / steps;
        end
    endtask

    real bias_wait_us, hand_wait_us, hand_wait_down_us, seg_wait_us, ack_lead_ns;
    int  longest = BIAS_WAIT + HAND_WAIT + SEG_WAIT + 20;

    initial begin
        // request held through reset, then wake
        cycles(20);
        rst_n = 1'b1;
        settle(longest);
        wait (vcore > VCORE_MIN);
        #50000;
        watch_vcore = 1'b1;

        // descent and climb at 50 uA, steady requests
        ramp_load(50e-6, 5);
        request(1'b0);
        settle(longest);
        hand_wait_down_us = (t_segl_down - t_segs_down) / 1000.0;
        seg_wait_us = (t_bias_down - t_segl_down) / 1000.0;
        ack_lead_ns = (t_segs_down - t_ack_down);
        if (t_ack_down > t_segs_down) fail("RANGE_ACK fell after SEGS_OFF");
        cycles(400);

        request(1'b1);
        settle(longest);
        bias_wait_us = (t_segl_up - t_bias_up) / 1000.0;
        hand_wait_us = (t_segs_up - t_segl_up) / 1000.0;
        cycles(100);

        // active load and back
        ramp_load(3e-3, 50);
        cycles(200);
        ramp_load(50e-6, 50);
        cycles(200);

        // a flip in every wait
        request(1'b0);          // descent: flip in HAND_WAIT
        cycles(50);
        request(1'b1);
        settle(longest);
        request(1'b0);          // descent: flip in SEG_WAIT
        cycles(HAND_WAIT + 60);
        request(1'b1);
        settle(longest);
        request(1'b0);
        settle(longest);
        request(1'b1);          // climb: flip in BIAS_WAIT
        cycles(80);
        request(1'b0);
        settle(longest);
        request(1'b1);          // climb: flip in HAND_WAIT
        cycles(BIAS_WAIT + 40);
        request(1'b0);
        settle(longest);

        // short pulses shorter than the synchroniser
        request(1'b1);
        #20;
        request(1'b0);
        settle(longest);

        // clock stopped whenever RANGE_BUSY is low
        gate_by_busy = 1'b1;
        #20000;
        request(1'b1);
        settle(longest);
        #20000;
        request(1'b0);
        settle(longest);
        #20000;
        gate_by_busy = 1'b0;
        cycles(10);

        watch_vcore = 1'b0;

        $display("edges = %0d", edges);
        $display("bias_wait_us = %0.4f", bias_wait_us);
        $display("hand_wait_us = %0.4f", hand_wait_us);
        $display("hand_wait_down_us = %0.4f", hand_wait_down_us);
        $display("seg_wait_us = %0.4f", seg_wait_us);
        $display("ack_lead_ns = %0.3f", ack_lead_ns);
        $display("vcore_min_v = %0.5f", vcore_min);
        $display("vcore_max_v = %0.5f", vcore_max);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("bench_complete = 1");
        if (trace_file != 0) $fclose(trace_file);
        $finish;
    end

endmodule
