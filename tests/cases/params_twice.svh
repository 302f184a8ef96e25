// A test input of the fixture's tests: SEARCH_WINDOW given twice (must be refused).
localparam int SEARCH_WINDOW = 32;
localparam int BAND_DOWN_PCT = 10;
localparam int BAND_UP_PCT = 4;
localparam int BAND_REACH_DOWN_PCT = 10;
localparam int BAND_REACH_UP_PCT = 3;
localparam int SEARCH_WINDOW = 64;
