// A test input of the fixture's tests (tests/test_fixture.tcl): the logic's parameter lines in the
// form of rtl/avrin_params.svh, with numbers of the test's own, not the logic's.
// Band search.
localparam int SEARCH_WINDOW = 32;   // reference cycles counted a code
localparam int SEARCH_SETTLE = 8;    // not used by the fixture
localparam int BAND_DOWN_PCT = 10;   // reach below vmid, %
  localparam int BAND_UP_PCT=4;      // spacing differs: still one line
localparam int BAND_REACH_DOWN_PCT = 10; // reach assumed below vmid in the choice, %
localparam int BAND_REACH_UP_PCT = 3;    // and above
// localparam int BAND_UP_PCT = 99;  (a comment, not a line)
