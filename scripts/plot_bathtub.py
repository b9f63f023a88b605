"""Bathtub of the link budget from a model run folder, as a small PNG."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hawserclock import link_budget as budget  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model run folder")
    parser.add_argument("output", type=Path)
    parser.add_argument("--corner", help="corner of the model run")
    parser.add_argument("--floor", type=float, default=1e-30, help="lowest error rate drawn")
    arguments = parser.parse_args(argv)
    try:
        params_path, log_path = budget.locate(arguments.run, arguments.corner)
        parameters = budget.read_parameters(params_path)
        if arguments.corner and parameters.corner != arguments.corner:
            raise budget.BudgetError(f"{params_path} is of corner {parameters.corner}, not {arguments.corner}")
        training = budget.read_training(log_path)
        ui = parameters.scalar("tx_clock_period_ps") / 2 * 1e-12
        assumptions, _ = budget.model_assumptions(parameters)
        offset = budget.sampling_offset(training, ui)
        link_budget = budget.build(parameters, int(training["deemph"]), offset, assumptions)
    except (budget.BudgetError, OSError) as failure:
        print(f"plot_bathtub: {failure}", file=sys.stderr)
        return 1

    # the model's offset, then the specification's limit as a worst case
    cases = [(assumptions, f"offset {assumptions.offset * 1e3:.3g} mV (model)")]
    worst = budget.Assumptions(assumptions.noise, assumptions.jitter, budget.SPECIFIED_OFFSET_MV * 1e-3)
    cases.append((worst, f"offset {budget.SPECIFIED_OFFSET_MV:g} mV (specified limit)"))
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for case, label in cases:
        phases, log_rate = link_budget.bathtub(case)
        rate = np.maximum(log_rate / math.log(10), math.log10(arguments.floor))
        axes.plot((phases - link_budget.centre) / ui, rate, label=label)
    axes.axvline((link_budget.trained - link_budget.centre) / ui, color="grey", linestyle=":", label="trained point")
    axes.axhline(math.log10(budget.TARGET_BER), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 BER, estimate")
    axes.set_ylim(math.log10(arguments.floor), 0.5)
    axes.set_title(f"{parameters.corner}, deemph {int(training['deemph'])}, "
                   f"noise {assumptions.noise * 1e3:.3g} mV rms, jitter {assumptions.jitter * 1e12:.3g} ps rms",
                   fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
