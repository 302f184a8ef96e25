# Cases of benches/lib/overrides.tcl (tests/test_overrides.tcl)

- launcher.tcl: stands in for a signoff process: its command line holds "NAME VERB" (NAME a path
  ending in signoff) and it runs probe.tcl as its child, with the same environment.
- probe.tcl: reads its own and its parents' command lines up to the launcher's, and runs the guard,
  fixture.tcl or pll_run.tcl there.
