# ==============================================================================
# synth.py   ladder row to signed graph, capacitors and units
# ==============================================================================
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

# ------------------------------------------------------------------------------
# Ladder row
# ------------------------------------------------------------------------------
C1, C2, L2, C3, C4, L4, C5 = 1.2407, 0.0744, 1.2710, 1.9355, 0.2024, 1.1320, 1.1287

G1 = C1 + C2
G2 = L2
G3 = C2 + C3 + C4
G4 = L4
G5 = C4 + C5

K13 = C2 / G1
K31 = C2 / G3
K35 = C4 / G3
K53 = C4 / G5

MAX_UNITS = 64
RATIO_TOLERANCE = 0.02
SHARED_UNITS = 53
SHARED_COUNTS = {"S1": 3, "INT1": 3, "S5": 8, "INT5": 8}

RIPPLE_LIMIT_DB = 1.0
REJECTION_LIMIT_DB = 40.0


# ------------------------------------------------------------------------------
# Signed table
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Link:
    destination: str
    ratio: float = 1.0
    sink: bool = True


@dataclass(frozen=True)
class Block:
    name: str
    kind: str
    g: float | None
    sign: int
    state: str
    outputs: tuple[Link, ...]


# Every internal link is a plain NMOS sink, so it subtracts the stored state of
# its source at the destination. The input source injects into INT1, and the
# output pin current (positive into the pin) is minus the mirrored S5 state.
TABLE = (
    Block("iin",  "port",     None, +1, "iin",  (Link("INT1", sink=False),)),
    Block("INT1", "lossy",    G1,   +1, "U1",   (Link("S1"),)),
    Block("S1",   "splitter", None, -1, "V1",   (Link("INT2"), Link("S3", K31))),
    Block("INT2", "lossless", G2,   +1, "IL2",  (Link("INT1"), Link("INT3"))),
    Block("INT3", "lossless", G3,   -1, "U3",   (Link("S3"),)),
    Block("S3",   "splitter", None, +1, "V3",   (Link("INT2"), Link("INT4"),
                                                 Link("S1", K13), Link("INT1", K13),
                                                 Link("S5", K53), Link("INT5", K53))),
    Block("INT4", "lossless", G4,   -1, "IL4",  (Link("INT3"), Link("INT5"))),
    Block("INT5", "lossy",    G5,   +1, "U5",   (Link("S5"),)),
    Block("S5",   "splitter", None, -1, "V5",   (Link("INT4"), Link("S3", K35), Link("iout"))),
    Block("iout", "port",     None, +1, "iout", ()),
)

INTEGRATORS = ("INT1", "INT2", "INT3", "INT4", "INT5")


def blocks(table=TABLE):
    return [block for block in table if block.kind != "port"]


def find(table, name):
    for block in table:
        if block.name == name:
            return block
    raise KeyError(f"no block {name} in the table")


def term_sign(table, source, link):
    drive = -1 if link.sink else +1
    return drive * source.sign * find(table, link.destination).sign


def format_term(sign, ratio, state):
    coefficient = "" if ratio == 1.0 else f"{ratio:.4f} "
    return f"{'+' if sign > 0 else '-'}{coefficient}{state}"


def input_terms(table, name):
    terms = [(link.ratio != 1.0, format_term(term_sign(table, source, link), link.ratio, source.state))
             for source in table for link in source.outputs if link.destination == name]
    return [term for _, term in sorted(terms, key=lambda item: item[0])]


def output_terms(table, name):
    source = find(table, name)
    return [(link.destination, link.ratio, term_sign(table, source, link)) for link in source.outputs]


# ------------------------------------------------------------------------------
# Response of the signed graph
# ------------------------------------------------------------------------------
def node_states(omega, table=TABLE, loss=None, pole=None):
    """Node currents per unit iin, at omega in multiples of the edge."""
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    s = 1j * omega
    nodes = blocks(table)
    index = {block.name: i for i, block in enumerate(nodes)}
    loss = loss or {}
    matrix = np.zeros((omega.size, len(nodes), len(nodes)), dtype=complex)
    drive = np.zeros((omega.size, len(nodes)), dtype=complex)

    for i, block in enumerate(nodes):
        if block.kind == "splitter":
            matrix[:, i, i] = 1.0 if pole is None else 1.0 + s / pole
        elif block.kind == "lossy":
            matrix[:, i, i] = s * block.g + 1.0
        elif block.kind == "lossless":
            ratio = loss.get(block.name)
            matrix[:, i, i] = s * block.g + (0.0 if ratio is None else 1.0 / ratio)
        else:
            raise ValueError(f"block {block.name} has unknown kind {block.kind}")

    for source in table:
        for link in source.outputs:
            if link.destination not in index:
                continue
            gain = (-1.0 if link.sink else 1.0) * link.ratio
            row = index[link.destination]
            if source.kind == "port":
                drive[:, row] += gain * source.sign
            else:
                matrix[:, row, index[source.name]] -= gain

    solution = np.linalg.solve(matrix, drive[..., None])[..., 0]
    return {block.name: solution[:, i] for i, block in enumerate(nodes)}


def states_as_named(omega, table=TABLE, **options):
    """Each node read through its stored sign, as the table names it.

    The sinks fix the polarity of every node, so a wrong stored sign leaves
    iout unchanged and shows here as a state of the wrong sign.
    """
    physical = node_states(omega, table, **options)
    return {block.state: block.sign * physical[block.name] for block in blocks(table)}


def response(omega, table=TABLE, loss=None, pole=None):
    """Current gain iout/iin of the signed graph."""
    physical = node_states(omega, table, loss=loss, pole=pole)
    port = find(table, "iout")
    total = 0.0
    for source in blocks(table):
        for link in source.outputs:
            if link.destination == "iout":
                total = total + (-1.0 if link.sink else 1.0) * link.ratio * physical[source.name]
    return port.sign * total


def loss_ratios(q, table=TABLE):
    return {block.name: q / block.g for block in blocks(table) if block.kind == "lossless"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
DC = 1e-3
PASSBAND = np.linspace(DC, 1.0, 4001)
STOPBAND = np.linspace(2.0, 10.0, 16001)


def gain_db(omega, **options):
    return 20.0 * np.log10(np.abs(response(omega, **options)))


def ripple_db(**options):
    gain = gain_db(PASSBAND, **options)
    return float(gain.max() - gain.min())


def rejection_db(**options):
    return float(gain_db(DC, **options)[0] - gain_db(STOPBAND, **options).max())


def attenuation_db(omega, **options):
    return float(gain_db(DC, **options)[0] - gain_db(omega, **options)[0])


def drop_ratio(drop, **options):
    """First frequency above the edge where the gain falls drop dB below DC."""
    grid = np.linspace(1.0, 2.0, 1001)
    attenuation = gain_db(DC, **options)[0] - gain_db(grid, **options)
    above = np.nonzero(attenuation > drop)[0]
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"no {drop} dB point between the edge and twice the edge")
    low, high = grid[above[0] - 1], grid[above[0]]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if attenuation_db(middle, **options) > drop:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
def capacitors(gm, fe, parasitic=0.0, table=TABLE):
    """Node capacitors in farads, less the parasitic of each node."""
    if gm <= 0 or fe <= 0:
        raise ValueError("gm and fe must be positive")
    values = {}
    for block in blocks(table):
        if block.g is None:
            continue
        extra = parasitic.get(block.name, 0.0) if isinstance(parasitic, dict) else parasitic
        value = block.g * gm / (2.0 * math.pi * fe) - extra
        if value <= 0:
            raise ValueError(f"{block.name}: parasitic {extra:.3g} F exceeds the node capacitor")
        values[block.name] = value
    return values


# ------------------------------------------------------------------------------
# Unit counts
# ------------------------------------------------------------------------------
def divide(k, max_units=MAX_UNITS, tolerance=RATIO_TOLERANCE):
    """Smallest m:(n-m) division with n up to max_units within tolerance of k."""
    if not 0 < k < 1:
        raise ValueError(f"ratio {k} cannot be made by current division")
    for n in range(2, max_units + 1):
        m = max(1, round(k * n))
        if m < n and abs(m / n / k - 1) <= tolerance:
            return m, n
    raise ValueError(f"ratio {k:.4f} needs more than {max_units} units for {tolerance:.0%}")


def check_ratio(name, k, m, n, tolerance=RATIO_TOLERANCE):
    error = m / n / k - 1
    if abs(error) > tolerance:
        raise ValueError(f"{name}: {m}/{n} is {error:+.1%} from {k:.4f}, beyond {tolerance:.0%}")
    return error


def unit_counts(table=TABLE):
    """(source, destination) to (m, n, k, error) for every divided link."""
    counts = {}
    for source in blocks(table):
        divided = [link for link in source.outputs if link.ratio != 1.0]
        if not divided:
            continue
        if len(divided) == 1:
            link = divided[0]
            m, n = divide(link.ratio)
            counts[source.name, link.destination] = (m, n, link.ratio,
                                                     check_ratio(f"{source.name} to {link.destination}", link.ratio, m, n))
            continue
        if {link.destination for link in divided} != set(SHARED_COUNTS):
            raise ValueError(f"{source.name}: shared copy serves {sorted(link.destination for link in divided)}")
        for link in divided:
            m = SHARED_COUNTS[link.destination]
            name = f"{source.name} to {link.destination}"
            counts[source.name, link.destination] = (m, SHARED_UNITS, link.ratio,
                                                     check_ratio(name, link.ratio, m, SHARED_UNITS))
    return counts


def loss_units(q, table=TABLE):
    """Integer loss ratio N per lossless integrator and the Q that it gives."""
    if q <= 0:
        raise ValueError("Q must be positive")
    units = {}
    for block in blocks(table):
        if block.kind == "lossless":
            n = max(1, round(q / block.g))
            units[block.name] = (n, block.g * n)
    return units


def pmos_dc(counts, units, table=TABLE):
    """DC of each node's PMOS source in units of I_B."""
    current = {}
    for block in blocks(table):
        current[block.name] = 1.0 if block.kind in ("lossy", "splitter") else 0.0
        if block.kind == "lossless":
            current[block.name] += 1.0 / units[block.name][0]
    for source in blocks(table):
        for link in source.outputs:
            if not link.sink or link.destination not in current:
                continue
            if link.ratio == 1.0:
                current[link.destination] += 1.0
            else:
                m, n = counts[source.name, link.destination][:2]
                current[link.destination] += m / n
    return current


# ------------------------------------------------------------------------------
# Loss against splitter poles
# ------------------------------------------------------------------------------
def best_q(pole, table=TABLE, low=5.0, high=2000.0):
    """Common Q of the lossless integrators that minimises the ripple."""
    def ripple(q):
        return ripple_db(table=table, loss=loss_ratios(q, table), pole=pole)

    grid = np.geomspace(low, high, 41)
    ripples = [ripple(q) for q in grid]
    best = int(np.argmin(ripples))
    a = math.log(grid[max(best - 1, 0)])
    b = math.log(grid[min(best + 1, grid.size - 1)])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        c, d = b - golden * (b - a), a + golden * (b - a)
        if ripple(math.exp(c)) < ripple(math.exp(d)):
            b = d
        else:
            a = c
    q = math.exp(0.5 * (a + b))
    return q, loss_ratios(q, table), ripple(q)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------
def print_table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    print(title)
    for row in [header, *rows]:
        print("  " + "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    print()


def report(gm, fe, q, pole, parasitic=0.0):
    rows = []
    for block in blocks():
        inputs = " ".join(input_terms(TABLE, block.name))
        outputs = [f"{format_term(sign, ratio, block.state)} to {destination}"
                   for destination, ratio, sign in output_terms(TABLE, block.name)]
        g = "" if block.g is None else f"{block.g:.4f}"
        state = f"{'+' if block.sign > 0 else '-'}{block.state}"
        rows.append((block.name, block.kind, g, state, inputs, outputs[0]))
        rows.extend(("", "", "", "", "", more) for more in outputs[1:])
    print_table("Signal-flow graph (every internal link a plain sink)",
                ("Block", "Kind", "g", "State", "Input sums", "Outputs"), rows)

    values = capacitors(gm, fe, parasitic)
    print_table(f"Node capacitors, gm {gm * 1e3:.4g} mS, edge {fe / 1e6:.4g} MHz, "
                f"parasitic {parasitic * 1e12:.4g} pF",
                ("Block", "g", "C (pF)"),
                [(name, f"{find(TABLE, name).g:.4f}", f"{value * 1e12:8.3f}") for name, value in values.items()]
                + [("total", "", f"{sum(values.values()) * 1e12:8.3f}")])

    counts = unit_counts()
    print_table("Divided links",
                ("Link", "k", "m", "n", "m/n", "Error (%)"),
                [(f"{source} to {destination}", f"{k:.4f}", m, n, f"{m / n:.4f}", f"{error * 100:+.2f}")
                 for (source, destination), (m, n, k, error) in counts.items()])

    units = loss_units(q)
    print_table(f"Loss ratio for Q {q:g}",
                ("Block", "g", "N", "Q"),
                [(name, f"{find(TABLE, name).g:.4f}", n, f"{actual:.2f}") for name, (n, actual) in units.items()])

    current = pmos_dc(counts, units)
    print_table("PMOS source DC (I_B)",
                ("Block", "Kind", "DC"),
                [(name, find(TABLE, name).kind, f"{value:.4f}") for name, value in current.items()]
                + [("total", "", f"{sum(current.values()):.4f}")])

    integer_loss = {name: n for name, (n, _) in units.items()}
    print_table("Response",
                ("Case", "Ripple (dB)", "Rejection (dB)", "-3 dB / fe", "-1 dB / fe"),
                [("ideal", f"{ripple_db():.3f}", f"{rejection_db():.2f}",
                  f"{drop_ratio(3.0):.4f}", f"{drop_ratio(1.0):.4f}"),
                 (f"poles {pole:g} fe, no loss", f"{ripple_db(pole=pole):.3f}",
                  f"{rejection_db(pole=pole):.2f}", f"{drop_ratio(3.0, pole=pole):.4f}",
                  f"{drop_ratio(1.0, pole=pole):.4f}"),
                 (f"poles {pole:g} fe, N above", f"{ripple_db(pole=pole, loss=integer_loss):.3f}",
                  f"{rejection_db(pole=pole, loss=integer_loss):.2f}",
                  f"{drop_ratio(3.0, pole=pole, loss=integer_loss):.4f}",
                  f"{drop_ratio(1.0, pole=pole, loss=integer_loss):.4f}")])

    rows = []
    for ratio in sorted({20.0, 30.0, 40.0, pole}):
        best, ratios, ripple = best_q(ratio)
        rows.append((f"{ratio:g}", f"{best:.1f}", *(f"{ratios[name]:.1f}" for name in ratios),
                     f"{ripple:.3f}"))
    print_table("Loss against splitter poles",
                ("Pole / fe", "Best Q", *(f"N {name}" for name in loss_ratios(1.0)), "Ripple (dB)"), rows)


def positive(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number")
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"'{text}' must be positive and finite")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hagladder.synth",
                                     description="Map the ladder row to the current-mode core.")
    parser.add_argument("--gm", type=positive, default=0.729e-3, metavar="SIEMENS")
    parser.add_argument("--fe", type=positive, default=20e6, metavar="HZ")
    parser.add_argument("--q", type=positive, default=25.0, metavar="Q")
    parser.add_argument("--pole", type=positive, default=20.0, metavar="RATIO",
                        help="splitter pole as a multiple of the edge")
    parser.add_argument("--parasitic", type=float, default=0.0, metavar="FARADS",
                        help="parasitic capacitance of each integrator node")
    args = parser.parse_args(argv)
    if args.pole <= 2.0:
        parser.error("--pole must be above 2, the stopband edge")
    if not math.isfinite(args.parasitic) or args.parasitic < 0:
        parser.error("--parasitic must be zero or positive")
    try:
        report(args.gm, args.fe, args.q, args.pole, args.parasitic)
    except ValueError as error:
        print(f"synth: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
