import json
import sys
from pathlib import Path


def metrics(logs, stage):
    path = logs / f"{stage}.json"
    if not path.is_file():
        sys.exit(f"missing {path}")
    return json.loads(path.read_text())


def figure(values, name):
    if name not in values:
        sys.exit(f"metric {name} not reported")
    return float(values[name])


def main():
    work = Path(sys.argv[1])
    logs = work / "logs" / "ihp-sg13g2" / "sequencer" / "base"
    route = metrics(logs, "5_2_route")
    final = metrics(logs, "6_report")

    violations = {
        "drc": figure(route, "detailedroute__route__drc_errors"),
        "antenna_nets": figure(route, "detailedroute__antenna__violating__nets"),
        "setup": figure(final, "finish__timing__drv__setup_violation_count"),
        "hold": figure(final, "finish__timing__drv__hold_violation_count"),
        "max_slew": figure(final, "finish__timing__drv__max_slew"),
        "max_cap": figure(final, "finish__timing__drv__max_cap"),
        "max_fanout": figure(final, "finish__timing__drv__max_fanout"),
    }
    setup = figure(final, "finish__timing__setup__ws")
    hold = figure(final, "finish__timing__hold__ws")

    for name, count in violations.items():
        print(f"{name}_violations = {count:g}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(violations.values()):g}")
    print(f"worst_slack_ns = {min(setup, hold):.4f}")


if __name__ == "__main__":
    main()
