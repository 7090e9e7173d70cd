"""Draw both thresholds against trim code, model (threshold_table.csv) and transistors (trim logs of make trim_codes)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from model.threshold import TARGET_FALL_V, read_model_table, transistor_thresholds  # noqa: E402


def main(trim_folder, model_table, target):
    model = read_model_table(model_table)
    spice = transistor_thresholds(trim_folder)
    codes = [row["code"] for row in model]

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(codes, [row["vth_fall_v"] for row in model], "-", color="tab:blue", label="falling, model")
    axis.plot(codes, [row["vth_fall_v"] for row in spice], "o", color="tab:blue", mfc="none",
              label="falling, transistors")
    axis.plot(codes, [row["vth_rise_v"] for row in model], "-", color="tab:red", label="rising, model")
    axis.plot(codes, [row["vth_rise_v"] for row in spice], "s", color="tab:red", mfc="none",
              label="rising, transistors")
    axis.axhline(TARGET_FALL_V, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xticks(codes)
    axis.set_xticklabels([f"{code:04b}" for code in codes], rotation=90, fontsize=7)
    axis.set_xlabel("trim code")
    axis.set_ylabel("threshold (V)")
    axis.set_title("typical corner, 27 C", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=100, metadata={"Software": "tools/plot_trim.py from make trim_codes"})


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_trim.py TRIM_FOLDER MODEL_TABLE PNG")
    main(*sys.argv[1:])
