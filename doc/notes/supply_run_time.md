# Supply bench run time

## 1. Time step

One supply run simulates the whole circuit for 5.8 us: about 1,700 devices
with the sequencer's kit cells, the clock generator and the extracted pump
core. The clock generator's gate samples the comparator at an edge that lies
inside the circuit, about 2.7 ns after CLK, where no source forces a time
point. With the step free to grow to 0.5 ns, ngspice stepped across that
edge and flipped the gate's flops against their input (`ripple_ff_cold.md`),
so the bench caps the step at 0.1 ns.

The cap was checked with the core extracted, at the two points that set the
rows, by `signoff sim signoff/gwabs.toml supply --corner C --at vdd=V` on
copies of the bench that differ only in the cap. These runs still carried
40 fF of top-level wire on each phase, which was later cut to 10 fF because
the extracted core holds the phase lines itself. The results are given in the
following table.

| Step cap (ns) | Solver | ss_cold, 1.35 V: mean (V) / ripple (mV) | ff_cold, 1.65 V: mean (V) / ripple (mV) |
|---|---|---|---|
| 0.5 | default | 4.9764 / 77.7 | 5.0289 / 164.4 |
| 0.2 | KLU | 4.9269 / 51.0 | 5.0351 / 146.5 |
| 0.1 | default | 4.9704 / 44.5 | 5.0325 / 161.6 |
| 0.1 | KLU | 4.9702 / 44.6 | 5.0323 / 161.6 |
| 0.05 | KLU | 4.9710 / 44.9 | 5.0328 / 162.8 |

At 0.1 ns the figures agree with 0.05 ns within 1 mV of mean and 1.2 mV of
ripple, while 0.2 and 0.5 ns move the mean by up to 44 mV. With the corrected
phase wire, ss_cold at 1.35 V gave 4.9756 V / 44.5 mV at 0.1 ns (the CI run
below), 4.9195 V / 55.7 mV at 0.15 ns, and 4.9775 V / 45.0 mV at 0.2 ns with
Gear integration. Gear at 0.2 ns took 784 s against 683 s for 0.15 ns with
the same three runs at once, so it saves nothing over 0.1 ns. The rise time was
2.158 us at ss_cold at every setting. KLU gave the same figures as the default
solver and took about 30 % less time, so `signoff/gwabs.toml` sets it for every
bench.

## 2. CPU time

The whole of `.ci/run` was timed with `/usr/bin/time` in fresh clones with an
empty HOME, on this 8-core machine. The supply runs are the bulk of it: ten
runs at 0.1 ns, about 1,700 devices each.

| Run | CPUs | Wall (min) | CPU, user and system (min) | Supply runs, ngspice analysis (s each) |
|---|---|---|---|---|
| 2026-12-23, all eight CPUs | 8 | 40.1 | 216.8 | 915 to 1,027 |
| 2026-12-23, CPUs 0 and 1 (`taskset -c 0,1`) | 2 | 82.4 or more (run cut off, see below) | at most 165 (two CPUs times the wall time) | 724 on average (nine runs read) |
| 2026-12-23, all eight CPUs, with the model, noise, logic and flow benches and four planted faults | 8 | 27.7 | 159.8 | 712 on average (ten runs) |
| 2026-12-23, all eight CPUs, with the bipolar row at two corners (commit 0e1035e) | 8 | 30.6 | 178.7 | 735 to 836, 769 on average (ten runs) |

The eight-CPU run ran eight ngspice processes at once, and each supply run
took about a third longer than with two at once, so its CPU time counts the
wait for the shared memory and cache as well as the work. The two-CPU run was
cut off by a restart of the machine at 82.4 minutes, while the last planted
fault of `signoff/pump_core.toml` was being rerun at its last corner (the
faults took under 3 minutes in the eight-CPU run). Every gwabs bench and the
pump core's spec had finished by then. Its CPU time was not read; two CPUs
for 82.4 minutes bound it at 165 CPU-minutes, and a 2-core machine finishes
CI in about 85 minutes, inside the 120-minute limit. The figure is to be
measured again on a whole run when the model and flow benches join CI.

The core bench of `signoff/pump_core.toml` runs at four corners and again at
four under the planted driver fault. It was cut from 60 cycles (the last 20
averaged, 50 ps step) to 24 cycles (the last 4, 0.1 ns step), the setting the
model bench uses (`model.md`). `signoff sim signoff/pump_core.toml core
--corner ss_cold,ff_cold` on the extracted core gave 38.436 and 121.86 uA
against 38.324 and 121.76 uA, and took 83 s of CPU for both corners against
286 s, with the records runs loading the machine at the same time.

The last run in the table is the clean-clone CI run of the final commit of the
model and flow round, timed with `/usr/bin/time` with an empty HOME. Both
configurations ended SIGNOFF PASS. Its user and system time together were
9,587 s (159.8 CPU-minutes), under the 180 CPU-minutes that let a 2-core
machine finish inside 120 minutes. It was not repeated on two CPUs. The ten
supply runs took 7,123 s of ngspice analysis, against 9,801 s in the first
eight-CPU run with the same circuit and step. The cause of that difference
was not looked into.

## 3. The junction round

One extracted typical supply run (`signoff sim signoff/gwabs.toml supply
--corner tt --at vdd=1.5 -j 1`) took about 13 minutes on one thread while
other runs shared the machine, and 757 s of ngspice analysis in the CI run
below. The ten supply runs are fixed by the locked rows (four corners at 1.35
and 1.65 V, tt at 1.5 V and the stretch row at 1.2 V), so on eight CPUs they
still run in two waves. Their figures come from one deck and one post script,
and no row of them needs only the rise except the stretch row, whose figure is
the supply bench's own, so no shorter deck was split off.

The bipolar row runs at its two binding corners only (ff_cold and tt, reason
beside the row). Its bench takes about 40 s of CPU a run and four runs a
corner. The clean-clone CI run of commit 0e1035e, timed with `/usr/bin/time`
with an empty HOME on eight CPUs, took 30.6 minutes of wall time and 10,724 s
of user and system time (178.7 CPU-minutes). It ended SIGNOFF PASS on
`signoff/pump_core.toml` and SIGNOFF OPEN on `signoff/gwabs.toml`, with only
bjt_loss open. Its spec check took 1,608 s of wall time. The wall time
is 0.6 minutes over the 30-minute aim, and the CPU time is inside the
180 CPU-minutes. It was not run on two CPUs.

## 4. Every block around the regulation and exit paths drawn

The divider, comparator, level shifter and discharge switch were then drawn, each with its own
configuration, and `signoff/gwabs.toml` simulates their extracted netlists. The four new
configurations are short: in a clean-clone CI run they took 4 to 47 s of wall time each, and
the comparator's (with its planted fault at four corners) 86 CPU-seconds.

The first clean-clone CI run with them (commit 878377f, 2026-12-24, eight CPUs, empty HOME,
`/usr/bin/time`) ran every configuration with signoff's default of eight simulations at once.
It exited 0 and took 31.5 minutes of wall time and 11,389 s of user and system time
(189.8 CPU-minutes), over the 180 CPU-minutes aim. Its spec check of `signoff/gwabs.toml` took
1,628 s. The ten supply runs took 644 to 952 s of ngspice analysis each, 8,368 s in all,
against 735 to 836 s each in the run of section 3. One extracted supply run at ss_cold and
1.35 V took 741 s with about seven other simulations on the machine, and 952 s in that CI run,
so eight supply runs at once cost each about a quarter more CPU time than fewer.

The supply runs start first. With eight at once, the ninth started at 787 s and the tenth (the
stretch row's, queued after the thirty trip samples) at 980 s, and that one ended the spec
check at 1,628 s. With six at once the first six end at about the time the ninth started
above, the last four run beside the trip samples and the short benches, and the check is
expected to end at about the same time with less contention. `make signoff` therefore passes
`-j 6` (or the CPU count, where it is smaller) to every configuration.

The clean-clone CI run of commit cdd7aca (2026-12-24, eight CPUs, empty HOME,
`/usr/bin/time`), with `-j 6`, exited 0 with the same figures in every row. It took 34.7
minutes of wall time and 11,003 s of user and system time (183.4 CPU-minutes). The supply runs
took 727 to 807 s of ngspice analysis each, 7,717 s in all, 651 s less than with eight at once.
The spec check of `signoff/gwabs.toml` took 1,784 s, 156 s more than with eight at once: the
first six supply runs ended at about 775 s, and the stretch row's run, queued after the thirty
trip samples, still started only at 974 s and ended the check. The results of both runs are
given below.

| Run | Simulations at once | Wall (min) | CPU, user and system (min) | Supply runs, ngspice analysis (s) |
|---|---|---|---|---|
| 878377f, 2026-12-24 | 8 | 31.5 | 189.8 | 644 to 952, 8,368 in all |
| cdd7aca, 2026-12-24 | 6 | 34.7 | 183.4 | 727 to 807, 7,717 in all |

Neither meets both aims: 30.6 minutes plus a tenth (33.7 minutes) and 180 CPU-minutes. The
second run is kept, because its CPU time sets the time a two-CPU machine needs (about 92
minutes of simulation, inside CI's 120 minutes). Most of what is left beyond the supply runs
is the power-up bench (four runs of 135 to 185 s, the whole supply for 3.6 us with CLK running
and EN low), the thirty trip samples (about 22 s each) and the model bench (about 120 s a
corner). Stopping the clock while the supply is disabled would let the power-up runs, which have
no step cap, take long steps while EN is low. Neither run was repeated on two CPUs.

The clean-clone CI run of commit eafec0b (2026-12-24, eight CPUs, empty HOME, `/usr/bin/time`,
`-j 6`) exited 0, with only bjt_loss open in `signoff/gwabs.toml`. It took 70.1 minutes of wall
time and 23,670 s of user and system time (394.5 CPU-minutes), twice the run of cdd7aca. The
supply runs took 1,504 to 1,773 s of ngspice analysis each (tt at 1.5 V: 61,230 time points for
5.8 us, so the 0.1 ns step cap sets the count), against 727 to 807 s on cdd7aca, and the spec
check took 3,706 s. Between the two runs the stage gained its plate latch, NAND and start-up
diode and the core was redrawn, so each time point costs about twice as much; which of these,
or the machine, doubled it was not isolated. Neither aim is met, and the item ci_time stays
in `signoff/pending`.
