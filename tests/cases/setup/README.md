# Cases of scripts/setup.sh and the Makefile's signoff target (tests/test_setup.tcl)

- python3, apt-get: stand-ins put first on PATH, so that setup.sh's Python checks meet a given
  version and set of modules; they log their calls to STUB_LOG and install nothing.
