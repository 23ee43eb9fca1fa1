from .trip_wc import command


def hysteresis_of(bench):
    def hysteresis(operating, statistical):
        edges = bench.thresholds(operating, statistical, ("rising", "falling"))
        return 1e3 * (edges["rising"] - edges["falling"])
    return hysteresis


if __name__ == "__main__":
    command("hysteresis_wc", "hysteresis", hysteresis_of, bounds=("lower",), schmitt_only=True)
