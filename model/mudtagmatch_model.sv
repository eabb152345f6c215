// mudtagmatch row model

`timescale 1ns/1ps

module mudtagmatch_model #(
`include "mudtagmatch_model_parameters.svh"

    // SEED = 0 gives the nominal row, any other value one fixed mismatch draw
    parameter integer SEED = 0
) (
    input  logic        CLK,
    input  logic        WE,
    input  logic        TEST,
    input  logic        MARGIN,
    input  logic [39:0] TAG,
    input  logic [39:0] TAGB,
    input  logic [39:0] WDATA,
    input  logic        SEQ_WE,
    input  logic [39:0] SEQ_SL,
    input  logic [39:0] SEQ_SLB,
    input  logic [39:0] SEQ_WDATA,
    output logic        MISS
);

    localparam integer BITS = 40;

    logic [BITS-1:0] stored;
    real branch_ua [BITS];
    real leak_ua;
    real reference_ua;
    real mirror_ratio;
    integer cycle;
    logic write_phase;

    // draw a standard normal value
    integer draw_state;
    function automatic real gauss();
        integer sample;
        sample = $dist_normal(draw_state, 0, 1000000);
        return sample / 1.0e6;
    endfunction

    // draw the mismatch of this row
    initial begin
        draw_state = SEED;
        for (int k = 0; k < BITS; k++) begin
            branch_ua[k] = I_BRANCH_UA;
        end
        leak_ua = I_LEAK_UA;
        reference_ua = I_REF_UA;
        mirror_ratio = MIRROR_RATIO;
        if (SEED != 0) begin
            for (int k = 0; k < BITS; k++) begin
                branch_ua[k] = I_BRANCH_UA * (1.0 + SIGMA_BRANCH * gauss());
            end
            leak_ua = I_LEAK_UA * (1.0 + SIGMA_LEAK * gauss());
            reference_ua = I_REF_UA * (1.0 + SIGMA_REF * gauss());
            mirror_ratio = MIRROR_RATIO * (1.0 + SIGMA_MIRROR * gauss());
        end
        stored = '0;
        MISS = 1'b0;
        cycle = 0;
        write_phase = 1'b0;
    end

    // select pins or sequencer
    wire             write_enable = TEST ? SEQ_WE : WE;
    wire [BITS-1:0]  write_data = TEST ? SEQ_WDATA : WDATA;
    wire [BITS-1:0]  search_line = TEST ? SEQ_SL : TAG;
    wire [BITS-1:0]  search_line_b = TEST ? SEQ_SLB : TAGB;

    // stage delays of one position
    function automatic real front_ns(input integer k);
        real line_ns;
        line_ns = T_SEARCH_NS + T_CLOCK_PER_BIT_NS * k;
        return T_CLOCK_NS + ((line_ns > T_PRESET_NS) ? line_ns : T_PRESET_NS);
    endfunction

    function automatic real foot_ns(input integer k, input real current_ua);
        return $sqrt(2.0 * C_FOOT_FF * C_GATE_FF * V_GATE_V / (GM_LOOP_US * current_ua))
             + T_FOOT_PER_BIT_NS * k;
    endfunction

    // The mirrored current ramps to its full value over T_RAMP_NS, and X falls once it
    // beats the reference, until the charge above X's switching point is gone.
    function automatic real compare_ns(input real current_ua, input real reference_ua);
        real full_ua, slope, charge, start, ramp_charge;
        full_ua = mirror_ratio * SATURATION_GAIN * current_ua;
        charge = C_X_FF * (VDD_V - V_SWITCH_V);
        if (T_RAMP_NS <= 0.0) return charge / (full_ua - reference_ua);
        slope = full_ua / T_RAMP_NS;
        start = reference_ua / slope;
        ramp_charge = 0.5 * slope * (T_RAMP_NS - start) ** 2;
        if (charge <= ramp_charge) return start + $sqrt(2.0 * charge / slope);
        return T_RAMP_NS + (charge - ramp_charge) / (full_ua - reference_ua);
    endfunction

    // search on the rising edge
    always @(posedge CLK) begin : search
        logic [BITS-1:0] word;
        logic [BITS-1:0] conducting;
        real total_ua;
        real threshold_ua;
        real delay_ns;
        real position_ns;
        integer this_cycle;

        cycle = cycle + 1;
        this_cycle = cycle;

        // store WDATA while WE is high
        word = stored;
        write_phase = write_enable;
        if (write_enable) begin
            word = write_data;
            stored = write_data;
        end

        // sum the conducting branches
        conducting = (search_line & ~word) | (search_line_b & word);
        total_ua = leak_ua;
        for (int k = 0; k < BITS; k++) begin
            if (conducting[k]) total_ua = total_ua + branch_ua[k];
        end

        // compare the mirrored current with the reference
        threshold_ua = reference_ua * (MARGIN ? MARGIN_FACTOR : 1.0);
        if (conducting != '0 && mirror_ratio * SATURATION_GAIN * total_ua > threshold_ua) begin
            delay_ns = 1.0e9;
            for (int k = 0; k < BITS; k++) begin
                if (conducting[k]) begin
                    position_ns = front_ns(k) + foot_ns(k, total_ua)
                                + compare_ns(total_ua, threshold_ua) + T_MISS_NS;
                    if (position_ns < delay_ns) delay_ns = position_ns;
                end
            end
            fork
                begin
                    #(delay_ns);
                    if (CLK && cycle == this_cycle) MISS = 1'b1;
                end
            join_none
        end
    end

    // leave the word undefined if WE moves in the high phase
    always @(write_enable) begin
        if (CLK && write_enable !== write_phase) stored = 'x;
    end

    // clear MISS as the clock falls
    always @(negedge CLK) begin
        MISS = 1'b0;
    end

endmodule
