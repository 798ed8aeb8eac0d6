// ---------------------------------------------------------------------------
// model_timing.svh    Round model parameters with known latencies
// ---------------------------------------------------------------------------

localparam real SUPPLY_V                = 1.20;
localparam real CLK_TO_SEARCH_NS        = 0.30;
localparam real SEARCH_LINE_NS          = 0.10;
localparam real DISCHARGE_NS            = 0.50;
localparam real CLK_TO_SAE_NS           = 0.20;
localparam real CLK_TO_CAPTURE_NS       = 0.10;
localparam real RESOLVE_RISE_NS         = 0.10;
localparam real RESOLVE_FALL_NS         = 0.30;
localparam real OUTPUT_RISE_NS          = 0.20;
localparam real OUTPUT_FALL_NS          = 0.25;
localparam real SETTLE_RISE_NS          = 0.05;
localparam real SETTLE_FALL_NS          = 0.15;
localparam real INPUT_SETUP_NS          = 0.05;
localparam real INPUT_HOLD_NS           = 0.10;
localparam real CONTROL_SETUP_NS        = 0.05;
localparam real CONTROL_HOLD_NS         = 0.10;
localparam real HEADER_ON_NS            = 3.00;
localparam real ENERGY_CYCLE_PJ         = 1.00;
localparam real ENERGY_SEARCH_PJ        = 0.50;
localparam real ENERGY_COLUMN_PJ        = 0.10;
localparam real ENERGY_MASKED_COLUMN_PJ = 0.00;
localparam real ENERGY_MISMATCH_PJ      = 0.00;
localparam real ENERGY_RISE_PJ          = 0.00;
localparam real ENERGY_WRITE_PJ         = 0.40;
localparam real ENERGY_WRITE_FLIP_PJ    = 0.03;
localparam real SLEEP_CURRENT_UA        = 1.00;
