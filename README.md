# Komet-Rx

Komet-Rx is the receive front-end hard macro of an 8 to 12 GHz time-division backhaul
link chip in IHP SG13G2. The 50 ohm antenna port passes through a stacked series-shunt
transmit/receive switch into a resistive-feedback common-emitter LNA and an HBT gain
stage under an sg13_lv cascode, which drives a 50 ohm port. A constant-gm bias and a
fast-charge path let the macro leave power-down and reach full gain within 40 ns, and a
SystemVerilog sequencer clocked at 250 MHz orders bias enable, precharge release and
switch state. The macro works from 1.08 to 1.32 V over -40 to 85 C.

```
  tx ───────────────┐
                    │ trx_switch          lna                                   gain_stage
  ant ─[pad, ESD]───┼─ series ─ rx ─ Lb ─ b1 ─ Cin ─ base ─ npn13G2 ─ o1 ─ C ─ npn13G2 ─ sg13_lv CG ─ d2 ─ C ─ out
                    │ shunt                               Rf+Cf, RL, Le                 choke to vdd ┘
  bias_gm     PTAT currents to the mirror references in lna and gain_stage, and to fastcharge
  fastcharge  replica base voltages, switched onto both bases while pchg is high
  komet_rx_seq   bias_en, pchg, rx_on, tx_on
```

Lb, Le and the choke are lumped coils with a Q of 10 at 10 GHz, outside the drawn core.
Every other element is a kit device.

## Results

The table below is spec/table.md of the whole `signoff run` of signoff/komet_rx.toml
inside .ci/run on a clean clone of commit bb595f7, with signoff 1.6c. Its last line was
SIGNOFF OPEN, and the whole of .ci/run took 17 min 4 s on 8 cores. The switch, LNA and
gain stage are simulated extracted from their drawn layouts (layout/), in every bench.
The bias, fast-charge path, coils and kit buffers are schematics with estimated wire
loads, and signoff's status column says "on the schematic" for that reason. Rows that
are not met stand in signoff/pending with their reason. doc/layout.rst sets the rows of
an earlier run of the same circuits (f2a82d6), extracted, beside a run with the three
blocks as schematics.

Per corner, the wake-up time is 21.2 ns at tt, 21.1 ns at slow_cold and slow_hot,
24.2 ns at fast_cold and 24.0 ns at fast_hot.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst from 8 to 12 GHz | at most -7 | -9.9301 | dB | fast_hot | -10.23 | -9.9301 | met on the schematic |
| S21 at 10 GHz, switch included | at least 10 | 10.915 | dB | slow_hot | 10.915 | 14.588 | met on the schematic |
| S21 at 10 GHz over mismatch, gain untrimmed | at least 10 | 11.437 | dB | tt sample 1 | 11.437 | 14.832 | met on the schematic |
| Edwards-Sinsky mu of the receive chain, least from 0.1 to 40 GHz | at least 1 | 1.0984 |  | slow_hot | 1.0984 | 1.1211 | met on the schematic |
| Noise figure at 10 GHz, switch and coil losses included, from .noise | at most 6 | 5.2343 | dB | slow_hot | 3.1431 | 5.2343 | met on the schematic |
| Noise figure at 10 GHz, stretch | at most 5 | 5.2343 | dB | slow_hot | 3.1431 | 5.2343 | missed on the schematic (stretch) |
| Transmit state, isolation from the transmit port to the LNA input at 10 GHz | at least 20 | 23.998 | dB | slow_hot | 23.998 | 27.611 | met on the schematic |
| Wake request to S21 within 1 dB of final, transient with a 10 GHz tone | at most 40 | 24.212 | ns | fast_cold | 21.067 | 24.212 | met on the schematic |
| Wake-up time over mismatch of the precharge replicas | at most 40 | 26.188 | ns | tt sample 6 | 21.035 | 26.188 | met on the schematic |
| Whole macro after wake-up, transient S21 at 10 GHz, typical corner | at least 10 | 12.997 | dB | tt | 12.997 | 12.997 | met on the schematic |
| Whole macro after wake-up, transient S21 at 10 GHz | at least 10 | 10.88 | dB | slow_hot | 10.88 | 14.634 | met on the schematic |
| Active power, both supplies | at most 16 | 8.6415 | mW | tt | 8.6415 | 8.6415 | met on the schematic |
| Power-down supply current at 85 C, both supplies | at most 10 | 2.8484 | uA | fast_cold temp=85 | 1.0138 | 2.8484 | met on the schematic |
| Constant-gm reference current after a start from zero | at least 5 | 77.432 | uA | slow_cold temp=-40 | 77.432 | 133.45 | met on the schematic |
| Model S21 at 10 GHz against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| IIP3 at 10 GHz from the model, stretch | at least -10 |  | dBm |  |  |  | not measured (stretch) |
| Self-checking sequencer bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the OpenROAD flow, routing violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Start-up device current after settling, as a share of iref | at most 1 | 0.0080941 | % | fast_cold temp=85 | 2.5033e-07 | 0.0080941 | met on the schematic |
| Phase margin of the constant-gm loop, broken between sense and drive | at least 45 | 59.19 | deg | fast_cold temp=-40 | 59.19 | 69.96 | met on the schematic |

The drawn core alone (signoff/komet_rx_core.toml, extracted core with its coils, bias
and fast-charge path, pad and ESD pair) gives:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 10 GHz through the extracted core, switch included | at least 10 | 10.957 | dB | slow_hot | 10.957 | 14.578 | met |
| Area of the drawn core | no limit | 50734 | um2 | the bounding box of komet_rx_core | 50734 | 50734 | measured (stretch) |

DRC of the core is clean. Its LVS can't run in signoff 1.6c, which refuses the kit's
isolbox in a schematic, so that row is pending with a reason starting "tool:" and the
pex match of the project's own extraction stands in. The crossings of process, supply,
temperature and passives are in doc/crossings.rst.

## Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make` builds the sequencer for the wake-up transient (Icarus), the synthesised
sequencer on the kit's cell netlists (Yosys), the GDS of the three blocks and of the
core (gdstk, with the kit's PCells generated in KLayout), and the extracted netlists of
the cells that hold isolbox (layout/extract.py, the kit's KLayout LVS deck and Magic).
`make test` runs pytest on the project's own measurements and model, then `signoff run`
on each configuration in signoff/. The sign-off configuration runs the model bench, the
sequencer's testbench and reset test in Icarus, and the kit's stock OpenROAD flow on the
sequencer (flow/run_flow.sh), besides the circuit benches.

The tools must be on the path: `signoff` (the project's sign-off command), ngspice 45
with the kit's OSDI models and d_cosim, Icarus Verilog, Yosys with read_slang, Magic,
KLayout and OpenROAD. FLOW_HOME must name OpenROAD-flow-scripts' flow folder (default
/opt/orfs/flow), PYTHON_EXE a Python with the klayout module, and PDK_ROOT the kit
(default /opt/pdk). .ci/run installs the Python packages and calls `make test`.

Longer runs are make targets outside CI, with their results in doc/: `make iip3` (the
two-tone transient at tt), `make model-plots` and `make wake-plot` (the datasheet's
curves), `make doc/seq_routed.png`, `make wake-from-transmit` and `make crossings`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: trx_switch, lna, gain_stage, bias_gm, fastcharge, coil, the drawn core komet_rx_core and the analog top komet_rx |
| rtl/ | the sequencer, komet_rx_seq.sv |
| benches/ | sign-off decks (sp, noise, iso, wake, sleep, startup, loop, core_sp), the two-tone deck iip3, block decks in blocks/, the model bench in model/, the sequencer's testbench and reset test in seq/, post scripts in post/ |
| model/ | the receive chain as equations, with its parameters from the block runs |
| layout/ | gdstk drawings of trx_switch, lna, gain_stage and komet_rx_core, the PCell generator and the extraction of isolbox cells |
| flow/ | synthesis of the sequencer for the power-down bench, and the kit's stock OpenROAD flow on it (run_flow.sh) |
| scripts/ | conversion of the synthesised sequencer to a SPICE netlist of kit cells |
| signoff/ | the configurations (komet_rx, the drawn core komet_rx_core, the crossings), the locked limits and the pending list |
| tests/ | pytest for the measurements and the model, with cases/ and faults/ |
| doc/ | datasheet, design review table, design notes, crossings with the recorded attempts, the drawn core, and the generators of the pictures |
