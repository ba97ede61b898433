# ----------------------------------------------------------------------------
# plot_dc.py : waveform plot of one dc run
# ----------------------------------------------------------------------------
# Generates doc/dc_tt.png (make plots) from the dc.txt of a dc run folder:
#   python3 doc/plot_dc.py build/signoff/sar10.sim.dc/spec/dc/tt_vdiff_0.0302734375
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.dc import CODE_NAMES, read_table  # noqa: E402


def main(folder, output):
    table = read_table(Path(folder) / "dc.txt")
    time = table["time"] * 1e6
    code = sum(((table[name] > 0.6).astype(int) << (9 - bit)) for bit, name in enumerate(CODE_NAMES))
    figure, (nodes, controls, codes) = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 2, 1.4]})

    for name, label in (("tp", "tp"), ("tn", "tn"), ("yp", "yp"), ("yn", "yn")):
        nodes.plot(time, table[f"v(xadc.xcore.{name})"], label=label, linewidth=0.8)
    nodes.set_ylabel("top and sub nodes (V)")
    nodes.legend(loc="lower right", ncol=4, fontsize=8)
    nodes.grid(alpha=0.3)

    offsets = {"clkc_i": 0.0, "smp_i": 1.5, "topr_i": 3.0, "en_i": 4.5}
    for name, offset in offsets.items():
        controls.plot(time, table[f"v(xadc.xcore.{name})"] + offset, linewidth=0.7, label=name)
    controls.set_yticks([offset + 0.6 for offset in offsets.values()], list(offsets))
    controls.set_ylabel("kit buffer outputs")
    controls.grid(alpha=0.3)

    codes.step(time, code, where="post", linewidth=0.8, color="black", label="code")
    codes.plot(time, table["v(valid)"] * 800, linewidth=0.6, color="tab:red", label="valid (800 at vdd)")
    codes.legend(loc="upper left", fontsize=8)
    codes.set_ylabel("code")
    codes.set_xlabel("time (us)")
    codes.grid(alpha=0.3)

    cells = (Path(folder) / "cells.spice").read_text()
    view = "extracted array" if "extracted by Magic" in cells else "schematic array"
    figure.suptitle(f"sar10 dc bench at tt, vdiff = 30.3 mV (code 527), {view}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else "doc/dc_tt.png")
