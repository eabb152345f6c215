// Miss delay sweep of the row model

`timescale 1ns/1ps

module mudtagmatch_model_tb #(
`include "mudtagmatch_model_parameters.svh"
    parameter integer SEEDS = 16,
    parameter real PERIOD_NS = 4.0
) ();

    localparam integer BITS = 40;

    logic CLK = 1'b0;
    logic WE = 1'b0;
    logic TEST = 1'b0;
    logic MARGIN = 1'b0;
    logic SEQ_WE = 1'b0;
    logic [BITS-1:0] TAG = '0;
    logic [BITS-1:0] TAGB = '0;
    logic [BITS-1:0] WDATA = '0;
    logic [BITS-1:0] SEQ_SL = '0;
    logic [BITS-1:0] SEQ_SLB = '0;
    logic [BITS-1:0] SEQ_WDATA = '0;

    wire [SEEDS:0] miss;
    real rise_ns [SEEDS+1];
    real edge_ns;

    // row zero is the nominal row, the others draw their mismatch
    for (genvar s = 0; s <= SEEDS; s++) begin : row
        mudtagmatch_model #(
            .VDD_V(VDD_V), .T_CLOCK_NS(T_CLOCK_NS), .T_CLOCK_PER_BIT_NS(T_CLOCK_PER_BIT_NS),
            .T_SEARCH_NS(T_SEARCH_NS), .T_PRESET_NS(T_PRESET_NS), .C_FOOT_FF(C_FOOT_FF),
            .C_GATE_FF(C_GATE_FF), .V_GATE_V(V_GATE_V), .GM_LOOP_US(GM_LOOP_US),
            .T_FOOT_PER_BIT_NS(T_FOOT_PER_BIT_NS), .I_BRANCH_UA(I_BRANCH_UA), .I_LEAK_UA(I_LEAK_UA),
            .T_RAMP_NS(T_RAMP_NS), .C_X_FF(C_X_FF), .V_SWITCH_V(V_SWITCH_V), .I_REF_UA(I_REF_UA),
            .T_MISS_NS(T_MISS_NS), .MIRROR_RATIO(MIRROR_RATIO), .MARGIN_FACTOR(MARGIN_FACTOR),
            .SATURATION_GAIN(SATURATION_GAIN),
            .SIGMA_BRANCH(SIGMA_BRANCH), .SIGMA_LEAK(SIGMA_LEAK), .SIGMA_REF(SIGMA_REF),
            .SIGMA_MIRROR(SIGMA_MIRROR), .SEED(s)
        ) dut (
            .CLK, .WE, .TEST, .MARGIN, .TAG, .TAGB, .WDATA, .SEQ_WE, .SEQ_SL, .SEQ_SLB,
            .SEQ_WDATA, .MISS(miss[s])
        );

        always @(posedge miss[s]) rise_ns[s] = $realtime;
    end

    always #(PERIOD_NS / 2.0) CLK = ~CLK;
    always @(posedge CLK) edge_ns = $realtime;

    // run one search cycle and report every row
    task automatic search(input string label, input integer position, input logic [BITS-1:0] tag);
        @(negedge CLK);
        TAG = tag;
        TAGB = ~tag;
        for (int s = 0; s <= SEEDS; s++) rise_ns[s] = -1.0;
        @(negedge CLK);
        for (int s = 0; s <= SEEDS; s++) begin
            if (rise_ns[s] < 0.0) $display("%s %0d %0d none", label, s, position);
            else $display("%s %0d %0d %0.6f", label, s, position, rise_ns[s] - edge_ns);
        end
    endtask

    initial begin
        // write zeros in every row
        @(negedge CLK);
        WE = 1'b1;
        WDATA = '0;
        @(negedge CLK);
        WE = 1'b0;

        // sweep the single differing bit
        search("match", 0, '0);
        for (int k = 0; k < BITS; k++) begin
            search("miss", k, {{(BITS-1){1'b0}}, 1'b1} << k);
        end

        // repeat the far end with MARGIN high
        @(negedge CLK);
        MARGIN = 1'b1;
        search("margin", BITS - 1, {1'b1, {(BITS-1){1'b0}}});
        $display("done");
        $finish;
    end

endmodule
