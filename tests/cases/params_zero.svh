// A test input of the fixture's tests: a window of zero (must be refused).
localparam int SEARCH_WINDOW = 0;
localparam int BAND_DOWN_PCT = 10;
localparam int BAND_UP_PCT = 4;
localparam int BAND_REACH_DOWN_PCT = 10;
localparam int BAND_REACH_UP_PCT = 3;
