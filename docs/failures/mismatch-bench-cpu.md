# The mismatch bench: the spec group's longest bench, its seeds' cost unread, a shunted ring unsaid

## Seen
In the `.ci/run` of 96bf676 (the benches of f349d4f) the mismatch bench set the spec group's wall: 71.8
minutes against its time-out of 90. Its lock point took 11.2 minutes (7 fixture runs one after another), then 21 seeds four at a time
60.5 minutes; a seed cost 241 to 866 CPU-s (the nominal 135). The balance run is in pipe mode and
prints no simulator statistics, so about 4.8 k CPU-s of the seeds could not be put on a deck. Seeds 8
and 20 ran their whole ring transient with a 1 GOhm shunt on every node, where the bench's output said
only "operating point with a node shunt of 1e9 Ohm" (run_shunted's note for a fallback).

## Cause
- The ring deck was the fixture's oscillator deck whole: with it the divider's counter (166 of the
  deck's 798 transistor instances a seed), which the ring's verdict never reads (it reads the ring and
  divclk, the buffer's output, in front of the divider's input stage).
- The lock point ran the band search and the preset serially; the seeds ran four processes at once
  whatever the machine had free.
- The seed's CPU was printed whole; the balance run's ngspice prints nothing of its own.
- A fallback of run_shunted runs its whole deck with the shunt; the note names only the operating
  point.

## Fix (caf9a63)
- Ring deck: the divider's instance replaced by the oscillator bench's input stage,
  ::avrin::vcoramp::divider_stage (div2_tspc, the counter's clock load C_CNT on q2, the divider's wire
  loads on q2 and q2b; one procedure, which the oscillator bench's deck now calls: its text is the same
  byte for byte). 632 transistor instances a seed. The draws: div2_tspc takes the draws it took as the
  divider's first instance; the clock root's BUFx12f, after it, takes other draws than before (the
  counter's 166 no longer come before it).
- The lock point: ::avrin::fixture::band_search_side and preset_vctrl_side, the loop bench's, up to
  SLOTS (3) runs at once.
- Seed processes: ::avrin::mmb::jobs, the machine's free cores at the bench's start (nproc less the
  last minute's load, rounded), at least 4 (or the cores where fewer), at most 21; AVRIN_MISMATCH_JOBS
  sets it while designing. No figure depends on the count.
- Each seed prints cpu_icp_s, cpu_static_s, cpu_ring_s (its waited ngspice children's CPU over that
  deck, every try of its operating point with it: ::avrin::ng::cpu_parts reads /proc/self/stat's
  cutime and cstime, the kernel's count, which a pipe-mode run has too), cpu_own_s and cpu_s; the bench
  sums them over the seeds (seeds_cpu_*). Each seed prints icp_shunt_ohm, static_shunt_ohm and
  ring_shunt_ohm (0: no shunt in the run), and a note where a deck ran whole with a shunt.

## Checked (signoff's header and netlist of f349d4f at tt, transistors; band 11 and vlock from the
## lock point; the old bench from f349d4f against caf9a63's, seeds run alone, at most 3 ngspice at once
## beside the doubled-wire sign-off run, load 13 to 19 on 8 cores)
- Lock point: the serial search and preset (f349d4f) and the side-by-side ones (two slots) gave band
  11, vlock 0.32107434939170737 V, preset_check_ppm -30.0 alike. Serial: 7 runs, 390 CPU-s, about 460 s
  of wall; side by side: 10 runs (two codes of the search run ahead of need, 4 and 14), 532 CPU-s, 426 s
  of wall. On a machine this loaded two processes side by side gain little wall: each got about half a
  core. With three slots the search takes two rounds.
- Ring verdicts and frequencies, old deck against new (every one held in both):
  seed 0 3999.9998 / 4000.0007 MHz, amplitude ratio 1.000011 / 1.000010;
  seed 10 4008.9684 / 4008.9680 MHz, 0.999353 / 0.999354;
  seed 12 4175.2509 / 4174.8261 MHz, 0.999418 / 0.998655;
  seed 17 4082.7813 / 4082.7840 MHz, 1.000138 / 1.000139;
  seed 8 3995.9326 / 3995.8232 MHz, 0.999801 / 0.999843;
  seed 20 4004.8460 / 4004.6868 MHz, 0.999379 / 0.999323.
  Seeds 8 and 20 on the old deck: their finding runs failed at all five shunts and the ring ran whole
  with a 1 GOhm shunt on every node (173.7 and 177.4 CPU-s with the failed tries), as in the `.ci/run`
  of 96bf676; on the new deck both found their operating point and ran without a shunt (every node held at
  t = 0 at the finding run's voltages): the counter's operating point was what failed. The largest
  frequency change is seed 12's, -0.0102 %.
  The new ring deck's CPU: 50.9 CPU-s (nominal), 92.8 to 103.7 a seed (seeds 8, 10, 12, 17, 20).
- The pump's deck is unchanged (its text the same); seeds 0 and 10 read the same up and down currents
  to 1e-5 uA (51.5746 / 51.5683 uA; 51.3764 / 69.8889 uA).
- The balance deck is unchanged (see below), so its figures are: nominal 1.6003 ps, seed 10 23.8111,
  seed 12 2.6258, seed 17 0.2387 ps (the old bench's, f349d4f).

## Tried and not kept: the balance deck's fb from an edge source
fb from an edge source through the reference path's form (RSRC, CSRC, BUFx2, BUFx4), the divider and
its 4 GHz clock left out (515 transistor instances a seed against 678). Its balance run cost 88.7 CPU-s
at seed 10, where the divider's deck's whole seed took 446.8 (its ring about 115 of it, an estimate from
the new ring's instances): the cut would have taken about 60 % of a seed's cost. But:
- The figure moved: the nominal 1.901 ps against 1.600, seed 10 24.609 against 23.811 (+0.80 ps), both
  beyond the 0.2 ps allowed. fb's 10-90 % rise at the PFD (nominal, first edge, 1 ps step): the
  divider's output inverter (lvt, 2 / 3 fins, from the retiming flip-flop) 13.5 ps; BUFx2 then BUFx4
  11.0 ps; BUFx2 alone 11.2 ps; BUFx2 then an inverting INVx1_ASAP7_75t_R 15.4 ps. The PFD's balance
  follows fb's edge: a kit buffer's edge is not the divider's.
- Its operating point was fragile: the nominal's (op_only, the bench's step 2) failed gmin stepping at
  every shunt and served only straight to source stepping; the finding runs of seeds 0 and 12 failed at
  all five shunts (with the nominal's .nodeset and without it), so those two ran whole with a 1 GOhm
  shunt (the nominal's 1.901 ps is that run's, the pin's share taken out); seeds 10 and 17 found theirs.
  The divider's deck, with its .ic, found them for these seeds.
So the balance deck stays the divider's (f349d4f's). What is left to try: a driver whose rising edge is
the divider's (its pull-up is a 3-fin pmos_lvt; the kit's INVx1_ASAP7_75t_L has the same pmos: one
test deck of that form failed its operating point, so its edge was not read) and an operating point
that holds for every seed (the PFD cleared by clr at t = 0 is one candidate: one try served, one did
not), then the check above again: the nominal and seeds 10, 12 and 17 within 0.2 ps.

## Met on the way: nproc read one core under the sign-off
The whole run of d3d7197 (signoff sim at tt, build/h_mm/full) printed "1 cores" at its start: the
sign-off sets OMP_NUM_THREADS=1 in the benches' environment, and nproc takes that variable as its
answer (this machine has 8 cores, the process's affinity all of them). That run's count was set by
AVRIN_MISMATCH_JOBS=3, so only its note was wrong; without it the rule would have given
max(1 - load, min(4, 1)) = 1 process. Fix: ::avrin::mmb::cores runs nproc with OMP_NUM_THREADS and
OMP_THREAD_LIMIT left out of its environment (it still counts the affinity); a test sets
OMP_NUM_THREADS=1 and checks that the count is the machine's.

## The whole run (d3d7197; its seeds' code as 2110cab's)
signoff sim signoff/avrin.toml mismatch --corner tt --out build/h_mm/full, transistors, with
AVRIN_FIXTURE_SLOTS=3 and AVRIN_MISMATCH_JOBS=3 beside the doubled-wire sign-off run (load 14 to 19 on
8 cores): static_phase_ps 23.811 (seed 10), ring_stops 0, icp_dev_pct 39.660 (seed 12's down
current), the nominal's zero 1.6003 ps: the figures of the run of 96bf676 (23.81, 0, 39.66 %). CPU
10,918 s (the bench's count; /usr/bin/time 10,929), wall 70.8 minutes with three seed processes. The
lock point 499 CPU-s in 250 s of wall; the nominal's operating points 32; the 21 seeds 10,386: the
balance runs 8,475 (86 to 897 a seed), the rings 1,868 (42 to 122), the pump decks 7.5, the seed
processes' own Tcl 35. Seed 16's balance run went whole with a 1 GOhm shunt (its note says so); every
ring ran without one. So the balance run is four fifths of the bench, and the ring cut saved about a
fifth of the rest: the bench's CPU is about the run of 96bf676's (10,791 CPU-s in its CI run), not less.
What would cut it is the balance deck's (above); its spread (86 to 897 CPU-s) is still to be read.

## The balance runs' spread, read from the seeds' logs (build/h_mm/full of d3d7197)
Every seed's balance search ran the same two stages and four balance points (static_stages = 2 and its
"balance points" note in each seed's seed.log: seeds 0, 1, 4, 8, 11 and 16 read), and none of those
logs holds a time-step failure. So the tenfold spread (seed 0 86 CPU-s, seed 11 896) is in the
simulator's own steps over the same simulated time, not in the search; which node sets the small steps
was not read (pipe mode prints no step count). Not mended.

## The balance runs' spread: the simulator's Newton iterations (read on d3d7197's decks)
What was run: copies of seeds 0 and 11's balance decks from build/h_mm/full (the bench's own static.sp,
static_net.spice and static.ic.used, its header and .spiceinit), in batch mode with `rusage all`, the
first 10.6 ns (the bench's first stage, with only the first reference pulse: the bench's later PWL edits
were not replayed), transistors, tt, one ngspice thread each, beside other runs on the machine (load 6 to 9);
scratch in a folder outside the repository, not kept.
- Seed 0: 8,747 Newton iterations, 2,649 accepted time points, 0 rejected, 50 s of analysis (97 s
  beside more runs): 3.3 iterations a point, the 5 ps step cap nearly everywhere.
- Seed 11: 125,362 iterations, 5,414 accepted points, 1,059 rejected, 1,102 s: 23 iterations a point,
  a median step of 1 ps. The dense points begin from the start (0 to 1.5 ns: 7,750 iterations against
  1,321) and grow from about 2.5 ns on. No node swings or oscillates: the pump's nodes, vbn, vbp, pb
  and na move as seed 0's (the same pulses, within a few mV); only the iteration count differs.
- Seed 11 with gear integration in place of trapezoidal: 74,756 iterations, 803 s: the cost is Newton's
  convergence, not the trapezoidal rule's ringing. Gear moved seed 0's charge in one 2 ns window by
  0.05 fC (-84.491 against -84.439 fC), more than the 0.014 fC that is 0.2 ps at the seeds' 70 uA
  slope: not an option for this bench.
- Seed 11's offsets set to zero by block, 5 ns each: the PFD's (110 instances) 37,013 iterations
  (2,036 points), the divider's, the buffers' and the inverters' (199) 13,882 (1,474), the pump's and
  the bias's (369) 8,117 (1,330); seed 0 takes about 4,100 in 5 ns. So the pump and bias's offsets
  and the divider's together make seed 11's Newton work, not one alone; which device pair was not found.
Not mended here: the pump is being redesigned (the next note on its mismatch), which changes the
deck this was read on; its balance runs' cost is to be read again on the new pump (each seed prints
its decks' CPU).
What the bench now does about its wall: its seed processes may grow as the machine frees cores
(::avrin::mmb::jobs_now, 24a2e16): in the sign-off the other benches end before it, and their cores
go to its last seeds.

## The balance runs' spread: found (569c810)
On the pump and bias of 9894128 the spread was read again (docs/failures/mismatch-balance-newton.md):
no node of the seed's deck moves where its steps shrink; Newton ran out of iterations at 5 ps steps on
the branch currents of the two edge sources, voltage sources whose current is near zero between
edges (the reference behind RSRC into a buffer's gate, the ideal clock into the divider's gates), which
ngspice tests against abstol (1 pA). Both are now current sources with RSRC to ground (the clock, which
had no source resistance, has the reference's): seed 19's balance run 59.5 CPU-s where it took 305.6,
the figures within 0.04 ps. The offsets set to zero by block above only moved which iterate failed.

## The seed processes' count: the machine's cores, one cap for every bench (e9d68a5)
The load-read counts above (::avrin::mmb::jobs, jobs_now, JOBS_MIN) are gone. Every ngspice run of
every bench now holds one of the machine's nproc slots (benches/lib/ngspice.tcl, ::avrin::ng::slotted),
and the bench runs as many seed processes as the machine has cores (::avrin::ng::workers; nproc read
with OMP_NUM_THREADS left out, as ::avrin::mmb::cores did, now ::avrin::ng::cores): a seed process
that finds every slot taken waits. In the `.ci/run` of d4e15a0 it ran 8 seed processes, 765 s of wall
and 2397 CPU-s beside the other benches, never more than 8 ngspice runs on the machine.
