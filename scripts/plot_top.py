#!/usr/bin/env python3
# scripts/plot_top.py — the three datasheet plots of the ablo_top benches of record, from the files
# scripts/run_top_benches.tcl writes (no simulation here). Called by scripts/make_datasheet.tcl with the
# project venv (matplotlib pinned in requirements.txt).
# Run: .venv/bin/python scripts/plot_top.py RESULTS_DIR OUT_DIR
#   RESULTS_DIR: build/top/full (records.tsv, envelopes/)   OUT_DIR: docs
# Writes OUT_DIR/top_freq_vs_code.png (frequency at all 16 codes at every corner that ran all codes, or the
# codes the short form ran at each corner, with
# the band), top_duty_mc.png (CLK duty over the Monte Carlo seeds, with the 47-53 % limits) and
# top_startup.png (per-cycle Vpp and frequency error after EN at the start-up corners, with the 10 % and
# 0.1 % settling bands and the 250 ns limit). Exit 1 with a message if an input is missing.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

STATIC = "f_hz vpp icore_a iact_a duty_pct fdrift nclk nin".split()


def die(msg):
    print(f"plot_top: {msg}", file=sys.stderr)
    sys.exit(1)


def read_records(path):
    if not os.path.exists(path):
        die(f"no {path} (run scripts/run_top_benches.tcl first)")
    recs = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            p = line.split("\t")
            recs.append((p[0], p[1], int(p[2]), [float(x) for x in p[3:]]))
    return recs


def main():
    if len(sys.argv) != 3:
        die("usage: plot_top.py RESULTS_DIR OUT_DIR")
    rdir, odir = sys.argv[1], sys.argv[2]
    recs = read_records(os.path.join(rdir, "records.tsv"))
    os.makedirs(odir, exist_ok=True)

    # 1. frequency vs code at every corner that ran all 16 codes
    curves = {}
    for t, corner, code, v in recs:
        if t == "tb_top_static" and v[0] > 0:
            curves.setdefault(corner, {})[code] = v[0] / 1e9
    # the full form runs all 16 codes at the bounding corners; the short form only a few codes per corner
    full = {c: d for c, d in curves.items() if len(d) == 16}
    if not full:
        full = {c: d for c, d in curves.items() if len(d) >= 2 and not c.startswith("mc_seed")}
    if not full:
        die("no corner ran two codes or more")
    fig, ax = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for c, d in sorted(full.items()):
        ks = sorted(d)
        ax.plot(ks, [d[k] for k in ks], marker=".", lw=1, label=c)
    ax.axhspan(2.30, 2.55, color="0.85", zorder=0, label="band 2.30-2.55 GHz")
    ax.set_xlabel("BAND[3:0] code")
    ax.set_ylabel("frequency / GHz")
    ax.set_title("ablo_top: frequency at every code (tb_top_static)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, loc="upper right")
    fig.tight_layout()
    fig.savefig(os.path.join(odir, "top_freq_vs_code.png"))
    plt.close(fig)

    # 2. duty over the Monte Carlo seeds, per code
    mc = {}
    for t, corner, code, v in recs:
        if t == "tb_top_static" and corner.startswith("mc_seed"):
            ok = round(v[6]) == 24 and round(v[7]) == 24
            mc.setdefault(code, []).append(v[4] if ok else 0.0)
    if not mc:
        die("no Monte Carlo static runs")
    fig, ax = plt.subplots(figsize=(5.6, 3.0), dpi=100)
    lo = min(min(x) for x in mc.values())
    hi = max(max(x) for x in mc.values())
    bins = [lo + (hi - lo + 1e-9) * i / 20 for i in range(21)]
    for code, xs in sorted(mc.items()):
        ax.hist(xs, bins=bins, alpha=0.6, label=f"code {code} ({len(xs)} seeds)")
    for x in (47, 53):
        ax.axvline(x, color="r", ls="--", lw=1)
    ax.set_xlabel("CLK duty / % (tt 27 C 1.2 V, mismatch)")
    ax.set_ylabel("seeds")
    ax.set_title("ablo_top: duty_mc (tb_top_static), limits 47-53 %", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(odir, "top_duty_mc.png"))
    plt.close(fig)

    # 3. start-up envelope and frequency error at the nominal start-up corners
    edir = os.path.join(rdir, "envelopes")
    envs = {}
    for fn in sorted(os.listdir(edir)) if os.path.isdir(edir) else []:
        if fn.startswith("mc_seed"):
            continue
        t, vpp, per = [], [], []
        with open(os.path.join(edir, fn)) as f:
            for line in f:
                if line.startswith("*") or not line.strip():
                    continue
                a, b, c = line.split()
                t.append(float(a) * 1e9)
                vpp.append(float(b))
                per.append(float(c) * 1e9)
        if len(t) > 20:
            envs[fn[:-4]] = (t, vpp, per)
    if not envs:
        die(f"no start-up envelopes in {edir}")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.6, 4.6), dpi=100, sharex=True)
    for name, (t, vpp, per) in sorted(envs.items()):
        tail = [v for tt, v in zip(t, vpp) if tt >= t[-1] - 100]
        vfin = sum(tail) / len(tail)
        a1.plot(t, [v / vfin for v in vpp], lw=0.8, label=name)
        # per-cycle period from the file's own column (cycle end times keep only 6 digits)
        ftail = [1 / p for tt, p in zip(t, per) if tt >= t[-1] - 100]
        ffin = sum(ftail) / len(ftail)
        a2.plot(t, [100 * ((1 / p) / ffin - 1) for p in per], lw=0.6)
    a1.axhspan(0.9, 1.1, color="0.85", zorder=0)
    a1.set_ylabel("Vpp / final")
    a1.set_ylim(0, 1.3)
    a2.axhspan(-0.1, 0.1, color="0.85", zorder=0)
    a2.set_ylim(-1, 1)
    a2.set_ylabel("f error / %")
    a2.set_xlabel("time after EN / ns")
    for a in (a1, a2):
        a.axvline(250, color="r", ls="--", lw=1)
        a.grid(alpha=0.3)
    a1.legend(fontsize=5, loc="lower right", ncol=2)
    a1.set_title("ablo_top start-up (tb_top_startup): envelope and frequency, limit 250 ns", fontsize=9)
    fig.tight_layout()
    fig.savefig(os.path.join(odir, "top_startup.png"))
    plt.close(fig)
    print(f"plot_top: wrote 3 plots to {odir} ({len(full)} code curves, {sum(len(x) for x in mc.values())} MC points, {len(envs)} envelopes)")


if __name__ == "__main__":
    main()
