// Row model parameters

// Included at the head of the parameter lists of the model and its
// testbench, so every entry ends in a comma.

    // supply
    parameter real VDD_V = 1.2,

    // clock and search-line stages (ns)
    parameter real T_CLOCK_NS = 0.08,
    parameter real T_CLOCK_PER_BIT_NS = 0.0,
    parameter real T_SEARCH_NS = 0.115,
    parameter real T_PRESET_NS = 0.175,

    // foot stage: FOOT integrates the branch current and the amplifier lifts G
    parameter real C_FOOT_FF = 165.0,
    parameter real C_GATE_FF = 62.0,
    parameter real V_GATE_V = 0.32,
    parameter real GM_LOOP_US = 4900.0,
    parameter real T_FOOT_PER_BIT_NS = 0.0,

    // compare branch and full-match leakage (uA)
    parameter real I_BRANCH_UA = 50.0,
    parameter real I_LEAK_UA = 0.001,

    // mirror current ramp, comparison node and reference
    parameter real T_RAMP_NS = 0.5,
    parameter real C_X_FF = 21.0,
    parameter real V_SWITCH_V = 0.67,
    parameter real I_REF_UA = 2.3,
    parameter real T_MISS_NS = 0.19,

    // design ratios, and the mirror output's gain from its saturated drain
    parameter real MIRROR_RATIO = 1.0,
    parameter real MARGIN_FACTOR = 2.0,
    parameter real SATURATION_GAIN = 1.37,

    // mismatch, relative one-sigma spreads
    parameter real SIGMA_BRANCH = 0.035,
    parameter real SIGMA_LEAK = 0.09,
    parameter real SIGMA_REF = 0.011,
    parameter real SIGMA_MIRROR = 0.055,
