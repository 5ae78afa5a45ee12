# lewrgc

lewrgc is the SiPM timing front-end channel of a TOF-PET readout ASIC in IHP SG13G2 (sg13_lv MOS,
1.08 to 1.32 V, 0 to 70 C). A regulated common-gate current conveyor holds the SiPM cathode at low
impedance and copies its current to a high-impedance output. A coupling capacitor passes the pulse
into a PMOS current-mirror transimpedance stage on an rppd resistor. A leading-edge discriminator
compares that voltage with a threshold from a 6-bit current-steering DAC in 0.1 p.e. steps on a
matched rppd resistor. A 1 pF injector and test-mode scan logic let a production tester find the
50% threshold code of a 1 p.e.-equivalent charge. A configuration bit, `large`, switches the
conveyor to a setting for a 320 pF SiPM. The circuits are hand-written SPICE and the logic
is synthesisable SystemVerilog. The core (conveyor, Cc, TIA and R_T) is drawn in Magic from the
kit's device generators, and every channel bench simulates it as extracted.

```
            tp   inject
             |     |
         [injector]                            code[5:0]
             |                                     |
 SiPM ---- in/sense --[core: conveyor -- out -- Cc -- TIA]-- vt --+    [thdac]-- vth
                             |   ^                                |       |
                          out|   |vfb                           [disc]----+
                          [servo]                                  |
                                                                  hit --> [scan] --> code, inject, result
 iref --> [bias] --> filtered bias lines to every block
```

## Results

All figures below come from one `.ci/run` on a clean clone of commit d0b06a4 with the shared
lock beside it and an empty HOME, made on 2026-12-21. It exited 0 in 1980 s on 8 cores, over
the 30-minute aim (signoff/pending), and core, hot and lewrgc each ended SIGNOFF PASS. Every
row is met, the stretch rows too. Every channel bench ran on the core as extracted by Magic
from the drawn layout (capacitance only), with the other five blocks as hand-written SPICE.
Sign-off's table calls these rows "met on the schematic", because the channel still holds
schematic blocks. Each run's cells file names the core "extracted by Magic", and `make test`
checks that for the jitter and input impedance decks. The model rows hold the real-number model
(model/channel.sv) against that transistor channel, with the model's parameters fitted to block
benches at the same corner. A value is the worst over tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C),
ss_hot (1.08 V, 70 C) and ff_cold (1.32 V, 0 C) unless a corner is named, and
doc/datasheet.rst gives every row at each corner. Each figure is in the default setting unless
the row names the large-SiPM setting.

| Row | Setting | Limit | Value | Worst at | Source |
|---|---|---|---|---|---|
| jitter, 1 p.e. from 35 pF at code 5 | default | at most 80 ps | 43.7 ps | ss_hot (tt 34.9) | extracted core |
| zin, input impedance at 10 MHz | default | at most 40 Ohm | 34.3 Ohm | ss_hot (tt 25.1) | extracted core |
| pulse_hits, eight 1 p.e. pulses at 600 kHz | default | exactly 8 | 8 | every corner | extracted core, seeded noise estimate |
| pulse_quiet, 2 us without input | default | none | 0 | every corner | extracted core, seeded noise estimate |
| offset, threshold sigma before trim | default | at most 0.25 p.e. | 0.078 p.e. | tt, 30 samples | extracted core |
| power | default | at most 0.9 mW | 0.517 mW | tt | extracted core |
| function_tt, highest firing code for 1 p.e. | default | 9 to 11 | 10 | tt | extracted core |
| function_corners, scan decisions missed | default | none | 0 | every corner | extracted core with co-simulated logic |
| stability_rcg, worst of three loads | default | at least 45 deg | 53.8 deg | ff_cold | extracted core |
| stability_servo, worst of three loads | default | at least 45 deg | 73.1 deg | ff_cold | extracted core |
| startup, settling after a 10 us supply ramp | default | at most 50 us | 11.8 us | ss_cold | extracted core |
| scan_agreement, model scan against transistors | default | at most 2 codes | 1 code | tt | model against extracted core |
| model_peak, 1 p.e. peak, model against transistors | default | at most 10 % | 1.82 % | ff_cold | model against extracted core |
| logic_bench, failures of 42 cases | both | none | 0 | one run | RTL with the model, Icarus |
| logic_reset, unknown outputs after reset | both | none | 0 | one run | RTL, Icarus |
| flow_violations | both | none | 0 | one run | routed netlist |
| slack_slow, slack_fast, 5 % derate | both | not negative | 0.253 ns, 0.106 ns | one run | routed netlist |
| jitter_320p (stretch), 1 p.e. from 320 pF | large | at most 200 ps | 130.3 ps | tt | extracted core |
| model_peak_close (stretch) | default | at most 5 % | 1.82 % | ff_cold | model against extracted core |

The three planted faults of the channel configuration were caught in the same run: the DAC fed
from the wrong bias line in the channel (scan_agreement), a DAC bit source with half its weight
(dac_steps), and a scan that counts a code with exactly half its injections firing as low
(logic_bench). The flow's violation count leaves out KLayout's 15 density and coverage items,
which are judged on the whole chip after its fill.

The large-SiPM setting (the `large` bit, written with the threshold code) doubles the
regulator's current and gm2 for the 320 pF array. Its rows of our own, all met in the same run,
at the four locked corners unless one is named:

| Row | Limit | Value | Worst at |
|---|---|---|---|
| jitter_320p_corners, 1 p.e. from 320 pF at the half-peak code | at most 200 ps | 161.9 ps | ss_hot (tt 130.3) |
| power_large | at most 0.9 mW | 0.673 mW | tt |
| stability_rcg_large, worst of no SiPM, 35 pF and 320 pF | at least 45 deg | 51.3 deg | ff_cold |
| stability_servo_large, worst of the three loads | at least 45 deg | 73.5 deg | ff_cold |
| zin_large, input impedance at 10 MHz | at most 40 Ohm | 29.2 Ohm | ss_hot |
| pulse_large, pulse_large_quiet, eight 320 pF pulses at the half-peak code, then 2 us quiet | 8, none | 8, 0 | every corner |
| setting_settle, settling after the bit is set or cleared | at most 20 us | 0.73 us | ss_hot |
| setting_quiet, hits after settling | none | 0 | every corner |
| model_peak_large, 1 p.e. peak from 320 pF, model against transistors | at most 10 % | 1.69 % | tt |
| scan_large_write, the bit written with the threshold reaches the logic's output | 1 | 1 | tt |

The project adds rows of its own for the default setting too, all met in the same run. Those of
signoff/hot.toml run at the hot corners of each skew: ff_hot is ff at 1.32 V, ff_hot_low ff at
1.08 V, sf_hot sf at 1.08 V, fs_hot fs at 1.32 V and fs_hot_low fs at 1.08 V, all at 70 C.

| Row | Limit | Value | Worst at |
|---|---|---|---|
| stability_disc, discriminator idle clamp, worst of codes 3 to 9 | at least 45 deg | 52.4 deg | ff_cold |
| zin_low_supply, input impedance with vdd at 1.05 V | at most 40 Ohm | 35.1 Ohm | ss_hot |
| input_clamp, lowest level of `in` in a 511 keV LYSO pulse | at least -300 mV | -196 mV | ss_hot |
| dac_steps, smallest DAC code step, 30 mismatch samples | at least 2 mV | 3.17 mV | tt |
| startup_quiet, hits during and after a 10 us supply ramp | none | 0 | every corner |
| two_pulse_code2, two_pulse_code3, hits from two 1 p.e. pulses 1 us apart | exactly 2 | 2 | every corner |
| scan_threshold_write, scan_live_valid, scan_dead_valid, scan_stuck_valid | as the scan logic requires | met | tt |
| disc_ramp_hot, disc_level_hot, hits from a slow crossing and from a level held 10 us | exactly 1 | 1 | ff_hot, sf_hot, fs_hot |
| pulse_hits_hot, eight 1 p.e. pulses at 600 kHz | exactly 8 | 8 | ff_hot_low, ff_hot, fs_hot_low |
| peak_hot, 1 p.e. peak at `vt` | at least 35 mV | 35.1 mV | fs_hot_low |
| input_clamp_hot | at least -300 mV | -269 mV | ff_hot_low |
| two_pulse_code2_hot, two_pulse_code3_hot | exactly 2 | 2 | ff_hot, sf_hot, fs_hot |
| two_pulse_code3_mismatch, 30 samples at each of two corners | exactly 2 | 2 in all 60 | ff_hot, sf_hot |

The drawn core has its own configuration, signoff/core.toml (kind analog). In the same run it gave
zero DRC errors, an LVS match, an area of 16,660 um2 and a core-alone input impedance of at most
32.7 Ohm at tt, ss_hot and ff_cold, and its planted layout fault was caught.

`make crossed` ran every channel bench and each block's shortest bench at the nine crossed
corners of corners/crossed.toml on the extracted core (doc/records/crossed.txt, 2026-12-21),
each with the large setting's runs that its rows name, and every row it judged was met. In the
default setting the 35 pF jitter is at most 45.2 ps (fs, 1.08 V, 70 C), the input impedance
at most 34.0 Ohm (34.8 Ohm with vdd at 1.05 V), eight pulses give 8 hits and the quiet window
none, the 1 p.e. peak is 35.1 to 48.5 mV, `in` stays above -269 mV in a 511 keV pulse, two
pulses 1 us apart give two hits at codes 2 and 3, start-up settles within 11.1 us without a
hit, and the regulation loop, the servo and the discriminator's clamp loop keep at least 54.7,
55.1 and 49.9 degrees. In the large setting the 320 pF jitter at the half-peak code reads 112.0
to 164.9 ps, the input impedance at most 29.3 Ohm, the two loops keep 52.0 and 55.5 degrees,
eight 320 pF pulses give 8 hits and the quiet window none, and a change of setting settles
within 1.1 us with no hit after it. The DAC, the bias tree and the discriminator alone (one hit
from a slow crossing at every corner) hold there. The release gap at code 2, from the resting
`vt` up to the release level, shrinks to 0.12 mV at sf, 1.08 V, 70 C (2.4 mV at ff, 1.08 V,
70 C).

`make settings` (doc/records/settings.txt, 2026-12-21, extracted core) gives the other setting
of each SiPM at the locked corners: the 320 pF jitter in the default setting is 165.5 to 252.6
ps, over 200 ps at tt and ss_hot, and the 35 pF jitter in the large setting 22.9 to 34.7 ps.

Still open, as signoff/pending lists them:

- the CI time, 1980 s against the 30-minute aim;
- sign-off's label of the channel rows (a 'tool:' row);
- a rest hysteresis under two sigmas of the comparator-input noise, with which a slow noisy
  crossing refired the one-shot in the design review's run;
- code 2 under mismatch, where 5 of 30 samples at sf, 1.08 V, 70 C did not give exactly two
  hits in a recorded run, while code 3 held in all 60 samples of the CI run;
- the scan deck's co-simulated logic, which can lose clock edges, and once lost an injection,
  on a long analog step.

## Set-up

    make sim     # the channel benches at typical in one signoff sim, then the table of rows
    make test    # CI's test: the unit tests, then signoff run on every configuration in signoff/ at once
    make plots   # the datasheet's curves into doc/img (about 25 minutes on 2 cores)

`make sim` runs the channel benches (TT_BENCHES in the Makefile) at tt in one `signoff sim` that
shares the machine's cores, and `make sim CORES=2` leaves the others free. It prints each bench's
figures and ends with sign-off's table of every row against its limit, which stays in
build/signoff/sim/spec/table.md with values.csv beside it. With enough cores the run lasts as
long as its slowest bench.

`make layout` draws the core with Magic into build/layout/core.gds, and `make build` (which
`make test` runs first) includes it. `make core-png` redraws doc/img/core_layout.png from it.
`make records` repeats the recorded runs (network SiPM against a plain capacitor, the kick of the
regulation loop at tt and ff_cold, large pulses, the highest firing code at the locked corners),
`make crossed` runs every channel bench and each block's shortest bench at nine crossed
corners, one signoff sim a bench, and then the large setting's jitter, loops, input impedance,
pulse train and change of setting there, and `make settings` runs the jitter bench in the other
setting of each SiPM at the locked corners. All three write their figures to doc/records,
failures too.

The project needs ngspice 45 with its Verilator co-simulation (`ngspice vlnggen`), Verilator,
Icarus Verilog (iverilog -g2012), Magic, Netgen and KLayout, OpenROAD and Yosys with
OpenROAD-flow-scripts under `FLOW_HOME` (platform ihp-sg13g2), the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with NumPy, matplotlib, pytest and the klayout module,
GNU make and `signoff`, the sign-off command installed on this machine. Only the
last line of `signoff run`, SIGNOFF PASS, is signed off. SIGNOFF OPEN means that every failure is
listed in signoff/pending, which `.ci/run` prints.

Sign-off judges the channel as a configuration of kind models, which does not itself check that
the corners are present, that the blocks are transistors, or that a script's figure comes from a
simulation. We check these as follows. The corners are the four of the locked limits, and each run
folder under build/signoff/lewrgc/spec/ holds its deck, whose first line names the corner and
which loads that corner's model libraries. `tests/test_cells.py` holds every element of the block
files to kit devices (sg13_lv MOS, rppd, rhigh, cap_cmim), the blocks themselves and `cw_`
wire-estimate capacitors. The search program behind `threshold` and `offset` runs ngspice itself,
takes its figures from the waveforms that ngspice wrote, and exits with an error when ngspice
fails, falls back to a transient operating point, or leaves a missing or garbled file.

## Where things are

| Path | Contents |
|---|---|
| spice/core.spice | conveyor (M1, M2, IB2, C12, the large setting's second M2 and IB2 with their switches, input sink, input clamp, PMOS load with trim device, clamp on `out`), Cc, TIA and R_T |
| spice/servo.spice | output-level servo OTA with its MOS integrating capacitor |
| spice/injector.spice | 1 pF cap_cmim test-charge injector and its switches |
| spice/thdac.spice | 6-bit current-steering threshold DAC with the TIA replica and R_D |
| spice/disc.spice | leading-edge discriminator with hysteresis, Schmitt-regenerated trip and hold-off |
| spice/bias.spice | mirror tree from iref with RC-filtered lines |
| spice/channel.spice | channel level (not a listed cell), `frontend` with both conveyor loops brought out, and `frontend_open` with the discriminator's clamp loop brought out too |
| layout/core.tcl | the drawn core, placed from the kit's device generators by Magic |
| layout/extblock.py, layout/render.py | EXTBlock over the rppd bodies, and the layout picture |
| rtl/scan.sv, rtl/synchroniser.sv | threshold register and test-mode scan, and its two-flop synchroniser |
| rtl/scan_cosim.v, rtl/logic.mk | one-vector top and the Verilator build for ngspice's d_cosim |
| model/channel.sv | real-number model of the channel, from the SiPM cathode to `hit` |
| model/scan_bench.sv | the model's full 64-code scan with the scan logic |
| flow/ | the scan logic through the kit's OpenROAD flow: config.mk, constraint.sdc and run.sh |
| benches/logic_tb.sv, benches/logic.sh | self-checking logic bench around the model, and its Icarus reset test |
| benches/model_*.spice | block benches for the model, and the transistor channel it is held to |
| benches/ | ngspice decks, one per row figure, block benches and recorded runs |
| benches/sipm.spice | SiPM bench model and the bond pad with the kit's ESD diodes |
| scripts/ | loop-gain, ringing, search, model-scan, flow-report and plot programs used by benches |
| tests/ | unit tests of those programs and of the EXTBlock script; tests/faults holds planted faults |
| signoff/lewrgc.toml | the channel's configuration, with the locked limits and the pending list beside it |
| signoff/core.toml | the drawn core alone (kind analog): DRC, LVS, its input impedance and the layout fault |
| signoff/hot.toml | the channel and the discriminator at the hot corners of each skew, with the low-code mismatch row |
| corners/crossed.toml | the nine crossed corners, for `make crossed` only |
| doc/ | design review, failure notes, recorded runs and plots (doc/img, written by `make plots` and `make core-png`) |
