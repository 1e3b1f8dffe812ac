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
through d_cosim from rtl/sar_ctrl.sv.

## 2. Results

The table below holds the figure of each row of the specification from the
signoff run that .ci/run made on a clean clone. Every transistor figure comes from the schematic, with
estimated wire loads and the C-DAC as schematic capacitors; the array is not
drawn yet, so none comes from an extracted layout.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| main_typical: SNDR, -1 dBFS sine at 96.875 kHz, 64 conversions | at least 54 dB | 61.53 dB | tt | schematic | signoff run, sine |
| analog_power: VDDA, VREFP, VREFN and VMC at 200 kS/s | at most 3 uW | 0.393 uW | tt | schematic | signoff run, sine |
| twelve_conversions: worst error after offset and gain fit | at most 2 LSB | 0.48, 0.48, 0.72 LSB | tt, ss_cold, ff_hot | schematic | signoff run, twelve |
| Full scale from the same fit (design review R2) | none | 0.979 V | all three | schematic | signoff run, twelve |
| bridge_residual: worst of 10 mismatch samples at the kept code | at most 0.25 LSB | 0.098 LSB | ss_cold | schematic | signoff run, trim |
| pd_current: VDDA, VREFP, VREFN and VMC | at most 100 nA | 68.5 nA | ff_hot | schematic, array not extracted | signoff run, wake |
| wake_start: release to first SAMPLE rise | at most 2 us | 0.794 us | all three | schematic | signoff run, wake |
| wake_first_code: first against settled code | at most 1 LSB | 0 LSB | all three | schematic | signoff run, wake |
| comp_noise (stretch): input-referred noise | at most 0.5 mV | 0.26 mV (0.19 to 0.26) | ff_hot | .noise estimate | signoff run, comp_noise |
| logic_bench: failed checks of the RTL bench | 0 | 0 | none | Icarus | signoff run, logic |
| logic_reset: unknown outputs after reset | 0 | 0 | none | Icarus | signoff run, logic |
| sndr, sndr_stretch, dnl | model rows | not measured | | model not built | signoff/pending |
| model_agreement | at most 1 LSB | not measured | | model not built | signoff/pending |
| flow_setup_slack, flow_hold_slack, flow_violations | flow rows | not measured | | flow not built | signoff/pending |

The wake bench at tt stops with "timestep too small" at a comparator
decision, and its figures at tt come from the fallback run with the
trapezoidal method that the bench then makes (design notes, section 1.4).

## 3. Use

`make` builds the logic model and converts the -1 dBFS sine at tt, printing
the SNDR, the analog power and the 64 codes. `make check` builds everything
from source, lints and tests the logic, runs pytest, runs `signoff run
signoff/bogbean_sar.toml` and prints signoff/pending. `.ci/run` installs what
the checks use and calls `make check`. `make timing` runs the four-conversion
timing bench, and `python3 doc/plots.py` redraws the datasheet's plots after
a signoff run.

The project needs these tools:

- `signoff`, the project's sign-off command. Its last line is the verdict:
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
  failed is listed in signoff/pending.
- ngspice 45 with XSPICE d_cosim, and the IHP SG13G2 kit under $PDK_ROOT.
- Verilator (the d_cosim library is built by `ngspice vlnggen`) and Icarus
  Verilog.
- Python 3 with numpy and pytest; doc/plots.py also needs matplotlib.

## 4. Repository

The repository holds the folders below.

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top level |
| rtl/ | Conversion control and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts that run and read them |
| model/ | Code files, SNDR, fit error, DNL and the trim procedure |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | pytest cases, test inputs (cases/) and the logic bench (logic/) |
| doc/ | Datasheet, design review, design notes and plots |
