#!/usr/bin/env python3
"""The model bench's pump stages alone at one corner: charge shape, ripple and the pump bench's slopes."""
import argparse
import concurrent.futures
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_params  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--workdir", default="build/pump_stage/typical")
    parser.add_argument("--code", type=int, action="append", default=[],
                        help="trim code for the pump bench's runs (default: those of the CI run at typical, 1 and 2)")
    parser.add_argument("--workers", type=int, default=2, choices=(1, 2, 3))
    args = parser.parse_args()
    codes = sorted(set(args.code or [1, 2]))

    blocks = loop_params.Blocks(args.corner, args.workdir)
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        figures = loop_params.pump(blocks, pool, lambda: codes)
    stages = loop_params.spice.ledger_stages(blocks.workdir)
    figures["cpu_s"] = {stage: cpu for stage, (cpu, _, _) in stages.items()}
    (blocks.workdir / "pump.json").write_text(json.dumps(figures, indent=1))

    print(f"pump at {args.corner}, shape at code {figures['measured_code']}: slope {figures['slope'] * 1e6:.4f} uA, "
          f"zero crossing {figures['zero_crossing_s'] * 1e12:.3f} ps, far share {figures['far_share']:.4f}, "
          f"knee {figures['knee_s'] * 1e12:.3f} ps, ripple {figures['ripple_a'] * 1e9:.3f} nA")
    for code in figures["icp_codes"]:
        print(f"pump bench at code {code}: slope {figures['icp'][code] * 1e6:.4f} uA, zero crossing "
              f"{figures['bench_offset_s'][str(code)] * 1e12:.3f} ps")
    print("cpu: " + ", ".join(f"{stage} {cpu:.0f} s" for stage, cpu in sorted(figures["cpu_s"].items())))


if __name__ == "__main__":
    main()
