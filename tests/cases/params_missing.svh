// A test input of the fixture's tests: BAND_UP_PCT missing (must be refused).
localparam int SEARCH_WINDOW = 32;
localparam int BAND_DOWN_PCT = 10;
localparam int BAND_REACH_DOWN_PCT = 10;
localparam int BAND_REACH_UP_PCT = 3;
