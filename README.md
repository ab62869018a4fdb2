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
                    │ shunt                               Rf+Cf, RL, Le             Re    choke to vdd ┘
  bias_gm       PTAT currents to the mirror references in lna and gain_stage, and to fastcharge
  fastcharge    replica base voltages, switched onto both bases while pchg is high
  supply_decap  39 pF on vdd, damped by 5.9 ohm, beside the core
  komet_rx_seq  bias_en, pchg, rx_on, tx_on
```

Lb, Le and the choke are lumped coils with a Q of 10 at 10 GHz, outside the drawn core.
Every other element is a kit device. The gain stage's gain is set by the ratio of its
rppd load to 5 ohm of rppd emitter degeneration. Every RF bench feeds vdd through 1 nH and
0.5 ohm, for the bond wire and pad, and the macro carries its own decoupling.

## Results

The table follows the datasheet (doc/datasheet.rst), which gives the macro's pins,
modes, timing and curves. It is from the whole sign-off run inside .ci/run on a clean
clone of commit f8ad09f, with signoff 1.6c. .ci/run took 22 min 53 s on 8 cores and
exited 0. signoff/komet_rx.toml ended SIGNOFF PASS, with its four planted faults caught
(the emitter-ratio slip in bias_gm, the LNA's Rf drawn at a tenth, the top netlist's
emitter coil given the base coil's value, and precharge released one cycle early).
signoff/komet_rx_core.toml and signoff/komet_rx_crossings.toml ended SIGNOFF OPEN, with
every open item on the pending list. "Extracted" means the switch, LNA and gain stage are
simulated from their drawn layouts (layout/), with the bias, fast-charge path and coils
as netlists. "Model" means the Python model built from block runs at the same corner.
The last two rows are from the drawn core's own configuration.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| S11, worst from 8 to 12 GHz | at most -7 dB | -9.9301 dB | fast_hot | 2.93 dB | extracted |
| S21 at 10 GHz, switch included | at least 10 dB | 10.915 dB | slow_hot | 0.915 dB | extracted |
| S21 at 10 GHz over mismatch, gain untrimmed | at least 10 dB | 11.437 dB | tt sample 1 | 1.44 dB | extracted |
| Edwards-Sinsky mu of the receive chain, least from 0.1 to 40 GHz | at least 1 | 1.0984 | slow_hot | 0.0984 | extracted |
| Noise figure at 10 GHz, switch and coil losses included, from .noise | at most 6 dB | 5.2343 dB | slow_hot | 0.766 dB | extracted, .noise |
| Noise figure at 10 GHz, stretch | at most 5 dB | 5.2343 dB | slow_hot | missed by 0.234 dB | extracted, .noise |
| Transmit state, isolation from the transmit port to the LNA input at 10 GHz | at least 20 dB | 23.998 dB | slow_hot | 4 dB | extracted |
| Wake request to S21 within 1 dB of final, transient with a 10 GHz tone | at most 40 ns | 24.856 ns | fast_cold | 15.1 ns | extracted, RTL in d_cosim |
| Wake-up time over mismatch of the precharge replicas | at most 40 ns | 26.382 ns | tt sample 6 | 13.6 ns | extracted, RTL in d_cosim |
| Whole macro after wake-up, transient S21 at 10 GHz, typical corner | at least 10 dB | 12.997 dB | tt | 3 dB | extracted, RTL in d_cosim |
| Whole macro after wake-up, transient S21 at 10 GHz | at least 10 dB | 10.879 dB | slow_hot | 0.879 dB | extracted, RTL in d_cosim |
| Active power, both supplies | at most 16 mW | 8.6415 mW | tt | 7.36 mW | extracted, RTL in d_cosim |
| Power-down supply current at 85 C, both supplies | at most 10 uA | 2.8959 uA | fast_cold temp=85 | 7.1 uA | extracted, synthesised sequencer |
| Constant-gm reference current after a start from zero | at least 5 uA | 77.432 uA | slow_cold temp=-40 | 72.4 uA | schematic (bias_gm) |
| Model S21 at 10 GHz against the transistors, magnitude of the difference | at most 1 dB | 0.3978 dB | slow_hot | 0.602 dB | model against extracted |
| IIP3 at 10 GHz from the model, stretch | at least -10 dBm | -20.776 dBm | fast_cold | missed by 10.8 dB | model |
| Self-checking sequencer bench, failed checks | at most 0 | 0 | one run | 0 | RTL in Icarus |
| Reset test in Icarus, outputs unknown after reset | at most 0 | 0 | one run | 0 | RTL in Icarus |
| Sequencer through the OpenROAD flow, routing violations | at most 0 | 0 | one run | 0 | routed sequencer |
| Sequencer worst setup or hold slack at the slow corner, 5% derate | at least 0 ns | 0.2102 ns | slow_1p08V_125C | 0.21 ns | routed sequencer |
| Sequencer worst setup or hold slack at the fast corner, 5% derate | at least 0 ns | 0.1221 ns | fast_1p32V_m40C | 0.122 ns | routed sequencer |
| Start-up device current after settling, as a share of iref (own row) | at most 1 % | 0.0080941 % | fast_cold temp=85 | 0.992 % | schematic (bias_gm) |
| Phase margin of the constant-gm loop, broken between sense and drive (own row) | at least 45 deg | 51.97 deg | fast_cold temp=-40 | 6.97 deg | schematic (bias_gm) |
| S21 at 10 GHz from the model, built from the block runs (own row) | at least 10 dB | 11.312 dB | slow_hot | 1.31 dB | model |
| S21 at 10 GHz through the extracted core, switch included | at least 10 dB | 10.957 dB | slow_hot | 0.957 dB | extracted core |
| Area of the drawn core | no limit | 50734 um2 | bounding box |  | layout |

The core's LVS can't run in signoff 1.6c, which refuses the kit's isolbox in a schematic, so that row and the layout
fault that LVS would catch stand in signoff/pending with reasons starting "tool:", and the
pex match of the project's own extraction stands in. The crossings of process, supply,
temperature and passives are in doc/crossings.rst. Four block budgets there are missed
and stand as out of reach after three recorded attempts each (doc/attempts/). The two
stretch rows (noise figure 5.23 dB against 5 dB, IIP3 -20.8 dBm from the model against
-10 dBm) are printed only.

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
two-tone transient at tt), `make returns` (sp, noise and iso at tt and slow_hot with
each drawn return's estimated R and L put into the extracted blocks), `make model-plots`
and `make wake-plot` (the datasheet's curves), `make doc/seq_routed.png`,
`make wake-from-transmit` and `make crossings`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: trx_switch, lna, gain_stage, bias_gm, fastcharge, supply_decap, coil, the drawn core komet_rx_core and the analog top komet_rx |
| rtl/ | the sequencer, komet_rx_seq.sv |
| benches/ | sign-off decks (sp, noise, iso, wake, sleep, startup, loop, core_sp), the two-tone deck iip3, block decks in blocks/, the model bench in model/, the returns bench in returns/, the sequencer's testbench and reset test in seq/, post scripts in post/ |
| model/ | the receive chain as equations, with its parameters from the block runs |
| layout/ | gdstk drawings of trx_switch, lna, gain_stage, supply_decap and komet_rx_core, the PCell generator, the extraction of isolbox cells and the estimator of the RF paths' resistance and inductance (returns.py) |
| flow/ | synthesis of the sequencer for the power-down bench, and the kit's stock OpenROAD flow on it (run_flow.sh) |
| scripts/ | conversion of the synthesised sequencer to a SPICE netlist of kit cells |
| signoff/ | the configurations (komet_rx, the drawn core komet_rx_core, the crossings), the locked limits and the pending list |
| tests/ | pytest for the measurements and the model, with cases/ and faults/ |
| doc/ | datasheet, design review table, design notes, crossings with the recorded attempts, the drawn core, and the generators of the pictures |
