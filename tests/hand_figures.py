import copy

UI = 125e-12
MAIN = 0.1
POST = 0.02

# a pulse worked by hand: straight lines through 0 at the bit start, MAIN one UI later,
# POST two UI later and 0 three UI later, on a 1 ps grid
PULSE = [MAIN * t / 125 if t <= 125 else MAIN + (POST - MAIN) * (t - 125) / 125 if t <= 250
         else POST * (375 - t) / 125 for t in range(376)]

FIGURES = {
    "corner": "tt", "vdd": 0.7, "temp": 25, "wire_scale": 1.0, "ui": UI,
    "pulse": {"dt": 1e-12, "t0": 0.0, "v": PULSE},
    "ctle_baseline": 0.004,
    "ctle_short_pass": 0.96,
    "limiter": {"delay_rise": 20e-12, "delay_fall": 20e-12, "time_constant": 8e-9},
    "path": {"phase0": 6e-12, "decision": 3e-12, "decision_fall": 3e-12, "latency": 150e-12, "selects": [5, 5]},
    "clock": {"duty_pct": 50.0, "phase_error_ui": [0.0, 0.0, 0.0]},
    "sampler": {"offset": 0.01, "trim_step": 0.001, "trim_codes": list(range(-32, 32)),
                "trim_offset": [0.01 - 0.001 * code for code in range(-32, 32)],
                "aperture": 0.0, "aperture_delay": 0.0, "sensitivity": 0.005},
    "term_cal": {"codes": list(range(32)), "cmp": [int(code < 18) for code in range(32)],
                 "cmp_swapped": [int(code < 17) for code in range(32)],
                 "r_diff": [80.0 + 40.0 * code / 31 for code in range(32)]},
    "energy": {"pj_per_bit": 0.9},
}


def figures_dict(**changes):
    data = copy.deepcopy(FIGURES)
    for name, value in changes.items():
        *sections, key = name.split("__")
        table = data
        for section in sections:
            table = table[section]
        table[key] = value
    return data
