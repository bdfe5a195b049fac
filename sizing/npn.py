import math
import sys
from pathlib import Path

from gmid import main_loop, read_columns, simulate

NX_VALUES = [1, 4]
EMITTER_UM2 = 0.96 * 0.12  # kit default le and we
VALID_MA_PER_EMITTER = 3.0
VCE = 0.8
POINTS = 61
IC_START, IC_STOP = 10e-6, 10e-3
ITERATIONS = 8
GAIN_POINT = 4.0
FREQUENCY_START, FREQUENCY_STOP, PER_DECADE = 1e8, 3e12, 20
GM_FREQUENCY = 3e8
COLUMNS = ["nx", "ic_ma", "jc_ma_um2", "vbe", "gm_ms", "ft_ghz", "beta"]


def targets():
    ratio = (IC_STOP / IC_START) ** (1 / (POINTS - 1))
    return [IC_START * ratio**index for index in range(POINTS)]


def limit(nx):
    return VALID_MA_PER_EMITTER * 1e-3 * nx * 0.999


def currents(nx):
    # the kit's model is valid below 3 mA an emitter, so the sweep stops there with that point last
    kept = [target for target in targets() if target <= limit(nx)]
    if len(kept) < POINTS:
        kept.append(VALID_MA_PER_EMITTER * 1e-3 * nx)
    return kept


def loop(nx):
    # the base current is rescaled a fixed number of times until ic meets its target
    values = " ".join(f"{target:.6e}" for target in currents(nx))
    return f"""set base = {targets()[0] / 300:.6e}
foreach target {values}
  repeat {ITERATIONS}
    alter ib{nx} dc = $base
    op
    let next = $base * $target / abs(i(vce{nx}))
    set base = "$&next"
    destroy all
  end
  alter ib{nx} dc = $base
  op
  wrdata bias{nx}.txt -i(vce{nx}) v(b{nx}) i(vce{nx})*0+$base
  ac dec {PER_DECADE} {FREQUENCY_START} {FREQUENCY_STOP}
  wrdata gain{nx}.txt real(-i(vce{nx})) imag(-i(vce{nx})) real(v(b{nx})) imag(v(b{nx}))
  destroy all
end
"""


def deck_text():
    devices = "".join(
        f"vce{nx} c{nx} 0 {VCE}\nib{nx} 0 b{nx} dc 1u ac 1\nxq{nx} c{nx} b{nx} 0 0 npn13G2 Nx={nx}\n"
        for nx in NX_VALUES
    )
    loops = "".join(loop(nx) for nx in NX_VALUES)
    return f"npn13g2 sweep\n{devices}\n.control\nset appendwrite\n{loops}.endc\n.end\n"


def transfer_point(frequencies, gains, level):
    """Frequency where |h21| falls through level, interpolated on log axes."""
    for index in range(1, len(gains)):
        if gains[index - 1] >= level > gains[index]:
            low, high = math.log(gains[index - 1]), math.log(gains[index])
            fraction = (low - math.log(level)) / (low - high)
            return math.exp(
                math.log(frequencies[index - 1])
                + fraction * (math.log(frequencies[index]) - math.log(frequencies[index - 1]))
            ), index
    raise ValueError(f"|h21| never falls through {level}")


def table(folder, corner):
    simulate(deck_text(), folder, corner)
    rows = []
    for nx in NX_VALUES:
        bias = read_columns(Path(folder) / f"bias{nx}.txt", 3)
        sweep = read_columns(Path(folder) / f"gain{nx}.txt", 4)
        expected = len(currents(nx))
        count = len(sweep) // expected
        if len(bias) != expected or count * expected != len(sweep):
            raise ValueError(f"nx {nx}: {len(bias)} bias points, {len(sweep)} ac rows")
        for point, (_, collector, vbe, base) in enumerate(bias):
            block = sweep[point * count:(point + 1) * count]
            rows.append(measure(nx, collector, vbe, base, block))
    return {"npn13g2": rows}


def measure(nx, collector, vbe, base, block):
    frequencies = [row[0] for row in block]
    current = [complex(row[1], row[2]) for row in block]
    voltage = [complex(row[3], row[4]) for row in block]
    # the base is driven by a 1 A ac current, so the collector current is h21
    gains = [abs(value) for value in current]

    # ft from |h21| = 4, inside the 1/f region
    crossing, index = transfer_point(frequencies, gains, GAIN_POINT)
    slope = math.log(gains[index] / gains[index - 1]) / math.log(
        frequencies[index] / frequencies[index - 1]
    )
    if not -1.3 < slope < -0.7:
        raise ValueError(f"h21 slope {slope:.2f} at {collector:.3g} A is not near 1/f")

    # terminal gm above the self-heating pole, so re and rb are included
    gm_index = min(range(len(block)), key=lambda row: abs(frequencies[row] - GM_FREQUENCY))
    return {
        "nx": nx,
        "ic_ma": collector * 1e3,
        "jc_ma_um2": collector * 1e3 / (nx * EMITTER_UM2),
        "vbe": vbe,
        "gm_ms": abs(current[gm_index] / voltage[gm_index]) * 1e3,
        "ft_ghz": crossing * GAIN_POINT / 1e9,
        "beta": collector / base,
    }


if __name__ == "__main__":
    sys.exit(main_loop("npn13G2 current density, gm and ft", "npn.py", COLUMNS, table))
