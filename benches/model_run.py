# ----------------------------------------------------------------------------
# model_run.py
# Model rows over 500 mismatch instances at one corner
# ----------------------------------------------------------------------------
"""The model bench (architecture, section 9).

It first makes its own block runs at the corner (benches/model_blocks.py),
then draws 500 fixed-seed mismatch instances, trims each by the product's
procedure and prints:

    sndr_p1_db     the sixth lowest SNDR of 500, the level 495 meet
    dnl_p99_lsb    the sixth largest worst |DNL| of 500, noise-free
    share_*_pct    each error source's share of the noise and distortion
                   power at the instance that sets sndr_p1_db
    trim_*         the kept codes of the DAC-step trim and of the code-based
                   trim on the first 100 instances, and their agreement

with the median and worst instance of each. It writes the parameters,
the 500 SNDRs and worst DNLs, the spectrum record of the sndr_p1_db
instance and the DNL of the dnl_p99_lsb instance into $SIGNOFF_DIR for the
datasheet's plots.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benches import converter, model_blocks  # noqa: E402
from model import instances, store  # noqa: E402
from model.codes import write_codes  # noqa: E402
from model.trim import TrimError  # noqa: E402

SEED = 20261
# Instances that both trim procedures run on; the code-based one converts a
# ramp at every Cc code, which costs about 0.3 CPU s an instance
TRIM_INSTANCES = 100


def main():
    folder = os.environ["SIGNOFF_DIR"]
    parameters, figures = model_blocks.parameters(os.path.join(folder, "blocks"),
                                                 converter.pool_size())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    population = instances.Population(parameters, instances.INSTANCES, SEED)
    sndr = population.sndr()
    dnl = population.dnl()

    sndr_p1, sndr_index = instances.ranked(sndr, instances.RANK, lowest=True)
    dnl_p99, dnl_index = instances.ranked(dnl, instances.RANK, lowest=False)
    print(f"sndr_p1_db = {sndr_p1:.3f}")
    print(f"sndr_median_db = {np.median(sndr):.3f}")
    print(f"sndr_worst_db = {sndr.min():.3f}")
    print(f"dnl_p99_lsb = {dnl_p99:.4f}")
    print(f"dnl_median_lsb = {np.median(dnl):.4f}")
    print(f"dnl_worst_lsb = {dnl.max():.4f}")
    print(f"trim_code_min = {population.trim.min()}")
    print(f"trim_code_max = {population.trim.max()}")
    print(f"trim_residual_p99_lsb = "
          f"{instances.ranked(np.abs(population.trim_residual), instances.RANK, False)[0]:.4f}")
    print(f"instances = {population.count}")

    shares = instances.source_shares(population, sndr_index)
    for name, share in shares.items():
        print(f"share_{name}_pct = {share:.2f}")

    # Records for the plots
    store.save(os.path.join(folder, "model_parameters.json"), parameters,
               f"model bench block runs, corner {os.environ['SIGNOFF_CORNER']}")
    np.savetxt(os.path.join(folder, "model_instances.txt"),
               np.column_stack([sndr, dnl, population.trim]),
               header="sndr_db worst_dnl_lsb trim_code, one line an instance",
               fmt=["%.4f", "%.5f", "%d"])
    write_codes(os.path.join(folder, "model_sine_codes.txt"),
                population.sine_codes(select=[sndr_index])[0],
                note=f"model, instance {sndr_index} (sndr_p1_db), "
                     f"{instances.CYCLES} cycles in {instances.RECORD}")
    _, dnl_row = instances.worst_dnl(population.ramp_codes(dnl_index)[0])
    np.savetxt(os.path.join(folder, "model_dnl.txt"),
               np.column_stack([np.arange(1, len(dnl_row) + 1), dnl_row, np.cumsum(dnl_row)]),
               header=f"code DNL INL (LSB, end-point), instance {dnl_index} (dnl_p99_lsb)",
               fmt=["%d", "%.5f", "%.5f"])

    # The ngspice block runs are done here, so their CPU is complete.
    print(f"cpu_s = {converter.children_cpu_s():.1f}")

    # Both trim procedures on the first instances
    select = np.arange(TRIM_INSTANCES)
    try:
        by_codes = instances.trim_by_codes(parameters, instances.pick(population.positive, select),
                                           instances.pick(population.negative, select),
                                           population.offset[select])
    except TrimError as error:
        # A converter whose ramp misses codes cannot be trimmed from codes;
        # the rows above still judge it, so the comparison alone is left out.
        print(f"trim_by_codes_failed: {error}")
        return
    by_steps = population.trim[select]
    print(f"trim_agreement = {int(np.sum(by_codes == by_steps))}")
    print(f"trim_instances = {TRIM_INSTANCES}")
    print("trim_codes_by_steps: " + " ".join(
        f"{code}:{count}" for code, count in enumerate(np.bincount(by_steps, minlength=16)) if count))
    print("trim_codes_by_codes: " + " ".join(
        f"{code}:{count}" for code, count in enumerate(np.bincount(by_codes, minlength=16)) if count))


if __name__ == "__main__":
    main()
