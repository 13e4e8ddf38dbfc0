import json
import sys


def main(route_metrics, final_metrics):
    with open(route_metrics) as handle:
        route = json.load(handle)
    with open(final_metrics) as handle:
        final = json.load(handle)

    # A missing key must fail, never read as zero
    figures = {
        "route_violations": route["detailedroute__route__drc_errors"],
        "cell_count": final["finish__design__instance__count__stdcell"],
        "die_area_um2": final["finish__design__die__area"],
    }
    for name, value in figures.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            sys.exit(f"{name}: the flow's metrics hold {value!r}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: route_report.py 5_2_route.json 6_report.json")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"unreadable flow metrics: {error!r}")
