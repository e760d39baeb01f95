# Supply bench run time

One supply run simulates the whole circuit (about 1,500 transistors with the
sequencer's and the clock generator's kit cells) for 5.8 us. In the CI run of
`signoff run signoff/gwabs.toml` on 2026-12-22 (schematic, eight runs at once
on an 8-core machine, `tran 0.5n 5.8u`), ngspice reported these analysis times.

| Point | Analysis time (s) |
|---|---|
| tt, 1.5 V | 547 |
| tt, 1.35 V | 576 |
| tt, 1.65 V | 516 |
| ss_cold, 1.35 V | 619 |
| ss_cold, 1.65 V | 586 |
| ss_hot, 1.35 V | 528 |
| ss_hot, 1.65 V | 504 |
| ff_cold, 1.35 V | 562 |

The locked rows need ten supply runs, so on eight cores they take two rounds
of about ten minutes. With `tran 0.1n` the tt run took about 15 minutes of CPU
with four runs at once, and the figures moved by less than 6 mV and 2 mV of
ripple when the step was relaxed to 0.5 ns.
