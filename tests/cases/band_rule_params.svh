// A test input for benches/unit/band_rule.tcl (tests/test_band_rule_unit.tcl): the rule's five numbers,
// each unlike the others and unlike the logic's, so that a swapped or copied number shows.
localparam int SEARCH_WINDOW = 32;
localparam int SEARCH_SETTLE = 8;
localparam int BAND_DOWN_PCT = 7;    // acceptance, fast
localparam int BAND_UP_PCT   = 11;   // acceptance, slow
localparam int BAND_REACH_DOWN_PCT = 5;
localparam int BAND_REACH_UP_PCT   = 13;
