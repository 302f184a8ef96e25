# cap_bank: band 0's decode as a CMOS NOR4 left floating stack nodes, and the operating points fell back

## Seen
The cap bank with band 0's own capacitors (cells/cap_bank.md) first decoded code 0 with a CMOS NOR4 of
the band pins (four pmos_lvt of 2 fins in series from vdd, four nmos_lvt of 1 fin in parallel). In the
oscillator bench (`signoff sim signoff/avrin.toml vco --corner C` on commit 3fdb45a, transistors,
2026-12-22) the operating points of many runs fell back to the start with every node held at a finding
run's voltages (a node shunt of 1e9 or 1e10 Ohm in the finding run, none in the run): at ff_cold 18 of
the 48 band runs (bands 7, 10, 11, 12, 14, 15) and 7 of the 11 fixture runs at vmid, at tt 5 runs,
against 2 finding-run retries and no such start at tt on a1f51ce's cells. From such a start the
bias's slow nodes are not quite where the running ring holds them, and the supply pairs read apart:
supply pushing at tt's N = 16 lock point 0.1085 %/% (0.0125 on a1f51ce), band 10 at tt 0.0026
(0.0127), band 11 at ff_cold 0.0125 (0.0039).

## Cause
With some band bits high, the pmos stack's inner nodes sit between two off devices: their level is set
by the devices' leakage alone, which the operating point's Newton iteration barely sees (a finding run
with a node shunt puts them elsewhere, and the run without a shunt then fails from there).

## Fix
z0 = NOR(b0..b3) as four nmos_lvt of 1 fin to vss and 1 MOhm (·rscale) from vdd: every node has a DC
path. It draws 0.7 uA a bank in bands 1 to 15. The loop fixture's held runs at vmid at ff_cold on the
decode with the resistor (scratch runs of the fixture's deck on a1f51ce's other cells, transistors):
one finding-run retry in 8 runs (band 0), no every-node-held start; the frequencies of bands 7 and 10
moved by +4e-4 and -5.5e-4 against the runs with the stacked decode, which had started so. The
oscillator bench on the resistor decode: the runs named in cells/cap_bank.md.
