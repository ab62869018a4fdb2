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

The table below is spec/table.md of a whole `signoff run` of signoff/komet_rx.toml on
the schematic (estimated wire loads, no layout yet), at the five corners and in the
mismatch samples. Rows that are not met stand in signoff/pending with their reason.

The run was .ci/run on a clean clone of the commit before this table was added (the
circuits and benches are the same), with signoff 1.6c. Its last line was SIGNOFF OPEN.
Per corner, the wake-up time was 28.8 ns at tt, 28.1 ns at fast_cold, 26.7 ns at slow_hot
and 25.6 ns at fast_hot. At slow_cold the bias does not restart, so the macro does not
wake and the wake and function rows have no value there.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S11, worst from 8 to 12 GHz | at most -7 | -8.2539 | dB | slow_hot | -8.5054 | -8.2539 | met on the schematic |
| S21 at 10 GHz, switch included | at least 10 | 11.948 | dB | slow_hot | 11.948 | 15.666 | met on the schematic |
| S21 at 10 GHz over mismatch, gain untrimmed | at least 10 | 13.603 | dB | tt sample 9 | 13.603 | 15.354 | met on the schematic |
| Edwards-Sinsky mu of the receive chain, least from 0.1 to 40 GHz | at least 1 | 1.0984 |  | slow_hot | 1.0984 | 1.1211 | met on the schematic |
| Noise figure at 10 GHz, switch and coil losses included, from .noise | at most 6 | 4.9271 | dB | slow_hot | 2.9579 | 4.9271 | met on the schematic |
| Noise figure at 10 GHz, stretch | at most 5 | 4.9271 | dB | slow_hot | 2.9579 | 4.9271 | met on the schematic (stretch) |
| Transmit state, isolation from the transmit port to the LNA input at 10 GHz | at least 20 | 28.895 | dB | slow_hot | 28.895 | 31.838 | met on the schematic |
| Wake request to S21 within 1 dB of final, transient with a 10 GHz tone | at most 40 |  | ns |  |  |  | not measured |
| Wake-up time over mismatch of the precharge replicas | at most 40 | 29.703 | ns | tt sample 2 | 22.192 | 29.703 | met on the schematic |
| Whole macro after wake-up, transient S21 at 10 GHz, typical corner | at least 10 | 14.213 | dB | tt | 14.213 | 14.213 | met on the schematic |
| Whole macro after wake-up, transient S21 at 10 GHz | at least 10 |  | dB |  |  |  | not measured |
| Active power, both supplies | at most 16 | 8.8886 | mW | tt | 8.8886 | 8.8886 | met on the schematic |
| Power-down supply current at 85 C, both supplies | at most 10 | 2.7642 | uA | fast_cold temp=85 | 1.0118 | 2.7642 | met on the schematic |
| Constant-gm reference current after a start from zero | at least 5 | 0.30355 | uA | slow_cold temp=-40 | 0.30355 | 132.72 | missed on the schematic |
| Model S21 at 10 GHz against the transistors, magnitude of the difference | at most 1 |  | dB |  |  |  | not measured |
| IIP3 at 10 GHz from the model, stretch | at least -10 |  | dBm |  |  |  | not measured (stretch) |
| Self-checking sequencer bench, failed checks | at most 0 |  |  |  |  |  | not measured |
| Reset test in Icarus, outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Sequencer through the OpenROAD flow, routing violations | at most 0 |  |  |  |  |  | not measured |
| Sequencer worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Sequencer worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Start-up device current after settling, as a share of iref | at most 1 | 0.0011294 | % | fast_cold temp=85 | 3.9153e-08 | 0.0011294 | met on the schematic |

## Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make` builds the sequencer for the wake-up transient (Icarus) and the synthesised
sequencer on the kit's cell netlists (Yosys). `make test` runs pytest on the project's
own measurements, then `signoff run` on each configuration in signoff/. The tools must
be on the path: `signoff` (the project's sign-off command), ngspice 45 with the kit's
OSDI models and d_cosim, Icarus Verilog, and Yosys with read_slang. The kit is found
under PDK_ROOT (default /opt/pdk). .ci/run installs the Python packages and calls
`make test`.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

## Files

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a file: trx_switch, lna, gain_stage, bias_gm, fastcharge, coil and the analog top komet_rx |
| rtl/ | the sequencer, komet_rx_seq.sv |
| benches/ | sign-off decks (sp, noise, iso, wake, sleep, startup), block decks in blocks/, post scripts in post/ |
| flow/, scripts/ | synthesis of the sequencer and its conversion to a SPICE netlist of kit cells |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest for the measurements, with cases/ and faults/ |
| doc/ | design review table and design notes |
