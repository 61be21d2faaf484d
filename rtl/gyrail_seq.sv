// Range sequencer for the gyrail LDO.
//
// The core's range request is synchronised in two flops and walked through the
// safe order of output changes, one step at a time: bias, then the large
// segment, then the small segment off together with the acknowledge, and the
// reverse on the way down. The three drive outputs themselves hold the state,
// and every step starts a wait of a fixed number of clock cycles that always
// runs to its end before the synchronised request is looked at again, so a
// request that flips mid-sequence walks back from wherever the outputs are.
// RANGE_BUSY tells the core when it may stop the clock: it is high while a wait
// runs or while the outputs differ from the raw request, its first flop or the
// synchronised request, so a request still in the synchroniser reads as busy.

`timescale 1ns / 1ps

module gyrail_seq #(
    parameter int unsigned BIAS_WAIT = 200,
    parameter int unsigned HAND_WAIT = 100,
    parameter int unsigned SEG_WAIT  = 200
) (
    input  logic clk,
    input  logic rst_n,
    input  logic range_req,
    output logic bias_hi,
    output logic segl_en,
    output logic segs_off,
    output logic range_ack,
    output logic range_busy
);

    localparam int unsigned LONGEST =
        (BIAS_WAIT > HAND_WAIT) ? ((BIAS_WAIT > SEG_WAIT) ? BIAS_WAIT : SEG_WAIT)
                                : ((HAND_WAIT > SEG_WAIT) ? HAND_WAIT : SEG_WAIT);
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef logic [COUNT_BITS-1:0] count_t;

    localparam count_t BIAS_LOAD = count_t'(BIAS_WAIT - 1);
    localparam count_t HAND_LOAD = count_t'(HAND_WAIT - 1);
    localparam count_t SEG_LOAD  = count_t'(SEG_WAIT - 1);

    // Request synchroniser
    logic req_meta;
    logic req_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= range_req;
            req_sync <= req_meta;
        end
    end

    // Step selection
    logic   bias_next;
    logic   segl_next;
    logic   segs_next;
    logic   load;
    count_t load_value;
    count_t count;

    always_comb begin
        bias_next  = bias_hi;
        segl_next  = segl_en;
        segs_next  = segs_off;
        load       = 1'b0;
        load_value = BIAS_LOAD;

        if (count == '0) begin
            if (req_sync) begin
                if (!bias_hi) begin
                    bias_next  = 1'b1;
                    load       = 1'b1;
                    load_value = BIAS_LOAD;
                end else if (!segl_en) begin
                    segl_next  = 1'b1;
                    load       = 1'b1;
                    load_value = HAND_LOAD;
                end else begin
                    segs_next = 1'b1;
                end
            end else begin
                if (segs_off) begin
                    segs_next  = 1'b0;
                    load       = 1'b1;
                    load_value = HAND_LOAD;
                end else if (segl_en) begin
                    segl_next  = 1'b0;
                    load       = 1'b1;
                    load_value = SEG_LOAD;
                end else begin
                    bias_next = 1'b0;
                end
            end
        end
    end

    // Output and wait registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_hi   <= 1'b0;
            segl_en   <= 1'b0;
            segs_off  <= 1'b0;
            range_ack <= 1'b0;
            count     <= '0;
        end else begin
            bias_hi   <= bias_next;
            segl_en   <= segl_next;
            segs_off  <= segs_next;
            range_ack <= segs_next;
            if (load)
                count <= load_value;
            else if (count != '0)
                count <= count - 1'b1;
        end
    end

    // Busy flag
    // Combinational from range_req on purpose: a core that samples RANGE_BUSY on
    // the edge after it changed RANGE_REQ must already see it high.
    logic settled;

    always_comb begin
        settled = (bias_hi == range_ack) && (segl_en == range_ack) && (segs_off == range_ack)
                  && (range_req == range_ack) && (req_meta == range_ack)
                  && (req_sync == range_ack);
        range_busy = (count != '0) || !settled;
    end

endmodule
