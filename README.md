<!--
  ----------------------------------------------------------------------------
  README.md
  The bogbean-sar converter macro and how to build it
  ----------------------------------------------------------------------------
-->

# bogbean-sar

bogbean-sar is a 10-bit, 200 kS/s fully differential SAR ADC hard macro on
IHP SG13G2 for a wearable biopotential acquisition chip. Its C-DAC is split
by an oversized bridge capacitor Ca, with a 4-bit trim array Cc on the
LSB-segment node, and it switches its bottom plates around VMC. It works from
1.08 to 1.32 V on sg13_lv devices over 0 to 70 C. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The diagram shows the P side; the N side mirrors it onto the same
comparator.

```
VINP --[bootstrap_switch]--+-- topp ----------------------> comparator --> sar_ctrl (d_cosim)
                           |  MSB 8,4,2,1 Cu --> bp8..bp5     ^   |          CLK, PD in
                           Ca                                 |   +--------> DOUT[9:0], DRDY
                           |  LSB 8,4,2,1 Cu --> bp4..bp1     |
                           |  dummy 1 Cu     --> bpd       cmpclk
                          vlp -- lsb_reset (VMC), trim_switch (TRIM[3:0])
bit nodes  <-- bp_switch (VREFP, VREFN or VMC), one per bit and side
dummy node <-- dummy_switch (VMC or VREFN), one per side
```

Every block is one file under circuits/. The top level
circuits/bogbean_sar.spice joins them with the logic, which enters ngspice
through d_cosim from rtl/sar_ctrl.sv. Both sides' capacitor arrays are drawn
as one common-centroid array by layout/cdac_array.tcl (Magic), and every
whole-converter bench simulates its C-only extraction.

![C-DAC array layout](doc/cdac_array_layout.png)

## 2. Results

The table below holds the figure of each row of the specification and of
the project's own rows. Every transistor figure comes from the schematic
switches, comparator and kit cells with the drawn C-DAC array extracted
(capacitance only). Model figures come from the Python model with its
parameters from its own block runs at the same corner. The figures named
"signoff run of .ci/run" are from the clean-clone run of .ci/run of the
commit with the model, the routed logic and the four planted faults
(design notes, section 6); the others are from signoff sim runs of each
bench at the corners given.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| main_typical: SNDR, -1 dBFS sine at 96.875 kHz, 64 conversions | at least 54 dB | 60.44 dB | tt | extracted array | signoff run of .ci/run, sine |
| analog_power: VDDA, VREFP, VREFN and VMC at 200 kS/s | at most 3 uW | 0.504 uW | tt | extracted array | signoff run of .ci/run, sine |
| twelve_conversions: worst error after offset and gain fit | at most 2 LSB | 0.43, 0.42, 0.00 LSB | tt, ss_cold, ff_hot | extracted array | signoff run of .ci/run, twelve |
| Full scale from the same fit (design review R2 and R21) | 0.96 V budgeted | 0.965, 0.967, 0.963 V | tt, ss_cold, ff_hot | extracted array | signoff run of .ci/run, twelve |
| over_range (own): +-1.1 V about VMC, codes not clipped | 0 | 0 (1023 and 0) | all three | extracted array | signoff run of .ci/run, twelve |
| bridge_residual: kept trim code, ten mismatch samples | at most 0.25 LSB | 0.084 LSB (0.001 to 0.084, code 8 in all) | ss_cold | extracted array | signoff run of .ci/run, trim |
| pd_current: worst of four pin conditions | at most 100 nA | 39.2 nA (both pins at -0.05 V) | ff_hot | extracted array | signoff run of .ci/run, wake |
| wake_start: release to first SAMPLE rise | at most 2 us | 0.627 us at the shortest release phase; up to 1.04 us (2.5 periods, RTL timing) for a release just after a rising CLK edge | all three | extracted array | signoff run of .ci/run, wake |
| wake_first_code: first against settled code | at most 1 LSB | 0 LSB | all three | extracted array | signoff run of .ci/run, wake |
| array_bridge_dnl (own): bridge DNL at trim code 8, array alone | at most 0.25 LSB | 0.178 LSB | ff_hot | extracted array | signoff run, cdac_array |
| vmc_settle (own): residue with each VMC gate 4 sigma slow | at most 0.05 LSB | 0.017 LSB (tt 0.00003, ff_hot 0.0008) | ss_cold | schematic, array extracted | signoff sim, build/work/vmc_settle_final |
| bp_return_charge (own): charge into VREFN on a return to VMC | at most 0.03 fC | 0.0089 fC | ff_hot | schematic | signoff run of .ci/run, bp_switch |
| vl_reset (own): VL from VMC at the end of sampling | at most 0.05 LSB | 0.000016 LSB | ff_hot | schematic, array extracted | signoff run of .ci/run, lsb_reset |
| comp_noise (stretch): input-referred noise | at most 0.5 mV | 0.26 mV (0.19 to 0.26) | ff_hot | .noise estimate | signoff run of .ci/run, comp_noise |
| logic_bench, logic_reset | 0 | 0 | none | Icarus | make check |
| sndr: SNDR after trim, -1 dBFS sine at 1987/4096 fs, level that 495 of 500 instances meet | at least 54 dB (57 stretch) | 59.19, 58.35, 58.87 dB | tt, ss_cold, ff_hot | model | signoff run of .ci/run, model |
| dnl: worst \|DNL\| after trim that 495 of 500 instances meet, at 1.08 V | at most 0.8 LSB | 0.450, 0.616, 0.384 LSB | tt, ss_cold, ff_hot | model | signoff run of .ci/run, model |
| model_agreement: largest code difference on the twelve inputs | at most 1 LSB | 1, 1, 0 LSB | tt, ss_cold, ff_hot | model against extracted array | signoff run of .ci/run, twelve |
| flow_setup_slack: worst setup slack, 5 % derate | at least 0 ns | 8.582 ns (fast 9.403) | slow Liberty, 1.08 V, 125 C | routed | signoff run of .ci/run, flow |
| flow_hold_slack: worst hold slack, 5 % derate | at least 0 ns | 0.125 ns (slow 0.295) | fast Liberty, 1.32 V, -40 C | routed | signoff run of .ci/run, flow |
| flow_violations: routing, antenna, unrouted nets | 0 | 0 | none | routed | signoff run of .ci/run, flow |

The drawn array passes DRC and LVS (signoff run of signoff/cdac_array.toml:
SIGNOFF PASS), and its planted layout fault is caught by LVS.
## 3. Use

`make` builds the logic model and the array's GDS and converts the -1 dBFS
sine at tt, printing the SNDR, the analog power and the 64 codes. `make
check` builds everything from source, lints and tests the logic, runs
pytest, runs `signoff run` on signoff/cdac_array.toml (the drawn array: DRC,
LVS, extraction and its row) and on signoff/bogbean_sar.toml (the
converter, one bench for every two cores that the process may use, each
runner holding two ngspice processes on such a share; BENCH_JOBS tells the
runners the share), and prints signoff/pending. `.ci/run` installs what the
checks use, calls `make check` and prints the shell's account of the CPU
time of the whole run. In signoff/bogbean_sar.toml the model bench makes
its own block runs at each corner and then converts on 500 fixed-seed
mismatch instances, and the flow bench takes the control logic through the
stock OpenROAD flow (flow/run_flow.sh), times it and reads the routed
netlist's own switching into its power report.

Records outside CI are make targets: `make timing` runs the four-conversion
timing bench, `make model-cases` copies the model bench's parameters of a
signoff run into tests/cases for the model tests, `make crossings` each block's shortest bench at the corner
crossings, and `make mismatch` the whole converter with fixed-seed mismatch
samples, from records/bogbean_sar_records.toml. `python3 doc/plots.py`
redraws the datasheet's plots after a signoff run, and `make layout-png` the
picture of the array.

The project needs these tools:

- `signoff`, the project's sign-off command. Its last line is the verdict:
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim, and the IHP SG13G2 kit under $PDK_ROOT.
- Magic, which draws the array; KLayout draws its picture.
- Verilator (the d_cosim library is built by `ngspice vlnggen`) and Icarus
  Verilog.
- OpenROAD-flow-scripts at /opt/orfs/flow (or $FLOW_HOME) with its
  Yosys and OpenROAD, for the flow bench.
- Python 3 with numpy and pytest; doc/plots.py and doc/diagrams.py also
  need matplotlib.

## 4. Repository

The repository holds the folders below.

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top level |
| layout/ | Magic script of the common-centroid C-DAC array and its picture |
| records/ | Configuration of the crossings and mismatch records outside CI |
| rtl/ | Conversion control and its d_cosim wrapper |
| flow/ | Stock-flow configuration, constraints and timing script of the control |
| benches/ | ngspice decks and the scripts that run and read them |
| model/ | Behavioural model of the converter, its instances, the trim procedure, code files and measures |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs (cases/), planted faults (faults/) and the logic bench (logic/) |
| doc/ | Datasheet, design review, design notes and plots |
