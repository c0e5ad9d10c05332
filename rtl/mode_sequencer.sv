// DOC mode sequencer
`timescale 1ns / 1ps

module mode_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        gain_strobe,
    input  logic [1:0]  gain_in,
    input  logic [11:0] hold_cycles,
    output logic        preamble,
    output logic [1:0]  gain
);

    logic [1:0]  reset_sync;
    logic        rst_sync_n;
    logic [2:0]  strobe_sync;
    logic        restart;
    logic [11:0] remaining;
    logic [11:0] remaining_next;
    logic        strobe_rise;
    logic        load;
    logic [1:0]  gain_staged;

    // Release reset through two flops on clk. Assertion stays asynchronous;
    // a release between recovery and removal must not let restart leave
    // reset one edge before the count and preamble flops.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_sync_n = reset_sync[1];

    // Synchronise the strobe pin; it comes from the gain control, not from clk
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            strobe_sync <= 3'b000;
        else
            strobe_sync <= {strobe_sync[1:0], gain_strobe};
    end

    assign strobe_rise = strobe_sync[1] & ~strobe_sync[2];
    assign load = restart | strobe_rise;

    // Load the count after reset and on every strobe, then count down
    always_comb begin
        if (load)
            remaining_next = hold_cycles;
        else if (remaining != 12'd0)
            remaining_next = remaining - 12'd1;
        else
            remaining_next = 12'd0;
    end

    // Hold preamble from reset until the count has run out, so the DOC starts wide
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            restart   <= 1'b1;
            remaining <= 12'd0;
            preamble  <= 1'b1;
        end else begin
            restart   <= 1'b0;
            remaining <= remaining_next;
            preamble  <= remaining_next != 12'd0;
        end
    end

    // Stage gain_in until the synchronised strobe arrives. It is taken one
    // edge ahead of the load edge, so a gain_in held three periods after the
    // strobe rises has a period of margin on each side; it needs no
    // synchroniser because it is stable over that edge.
    always_ff @(posedge clk) begin
        if (!strobe_sync[1])
            gain_staged <= gain_in;
    end

    // Load gain with the count, whether or not preamble rises
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n)
            gain <= 2'b00;
        else if (load)
            gain <= gain_staged;
    end

endmodule
