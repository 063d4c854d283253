"""Peaking coil: lumped model and SPICE writer."""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

MU0 = 4e-7 * math.pi     # H/m
EPS0 = 8.8541878128e-12  # F/m

# Relative permittivity of the back-end oxide around TopMetal1 and TopMetal2,
# from the kit's layer-stack data (typical corner).
EPS_OX = 4.1
# TopMetal2 to the substrate: SG13G2 process specification, section "Layer Thickness Values".
T_OX = 11.2e-6           # m

Q_COIL = 8.0             # quality factor assumed for R ...
F_Q = 1e9                # ... at this frequency, Hz

UM = 1e-6

# Current-sheet coefficients c1, c2, c3, c4 by shape.
CURRENT_SHEET = {
    "square":    (1.27, 2.07, 0.18, 0.13),
    "hexagonal": (1.09, 2.23, 0.00, 0.17),
    "octagonal": (1.07, 2.29, 0.00, 0.19),
    "circle":    (1.00, 2.46, 0.00, 0.20),
}

# Perimeter of one turn of diameter d (for the polygons, d across the flats).
PERIMETER = {
    "square":    lambda d: 4.0 * d,
    "hexagonal": lambda d: 6.0 * d * math.tan(math.pi / 6.0),
    "octagonal": lambda d: 8.0 * d * math.tan(math.pi / 8.0),
    "circle":    lambda d: math.pi * d,
}

# Range of the comparison with field solvers: Mohan, "Modeling, Design and
# Optimization of On-Chip Inductors and Transformers", section "Comparison to field
# solvers" (19,000 simulations). Outside it the current-sheet value is an extrapolation.
COMPARED_RANGE = {
    "L_nH":  (0.1, 70.0),
    "d_out": (100.0, 400.0),
    "n":     (1.0, 20.0),
    "s/w":   (0.02, 3.0),
    "rho":   (0.03, 0.95),
}

GEOMETRY_KEYS = ("shape", "n", "w", "s", "d_out")
GEOMETRY_TABLE = "coil"


def _check_shape(shape: object) -> str:
    if not isinstance(shape, str) or shape not in CURRENT_SHEET:
        raise ValueError(f"unknown shape {shape!r}: expected one of {', '.join(CURRENT_SHEET)}")
    return shape


def _check_number(name: str, value: object) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def inner_diameter(n: float, w: float, s: float, d_out: float) -> float:
    """d_in = d_out - 2 n w - 2 (n - 1) s."""
    return d_out - 2.0 * n * w - 2.0 * (n - 1.0) * s


def inductance(shape: str, n: float, d_out: float, d_in: float) -> float:
    """Current-sheet inductance, H (lengths in m).

    L = mu0 n^2 d_avg c1 / 2 * [ln(c2 / rho) + c3 rho + c4 rho^2]
    """
    c1, c2, c3, c4 = CURRENT_SHEET[_check_shape(shape)]
    if not n > 0:
        raise ValueError(f"turns n must be > 0, got {n!r}")
    if not d_in > 0:
        raise ValueError(f"inner diameter d_in must be > 0, got {d_in!r}")
    if not d_in < d_out:
        raise ValueError(f"inner diameter d_in ({d_in!r}) must be less than d_out ({d_out!r})")
    d_avg = (d_out + d_in) / 2.0
    rho = (d_out - d_in) / (d_out + d_in)
    return MU0 * n**2 * d_avg * c1 / 2.0 * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)


def series_resistance(L: float, q: float = Q_COIL, f: float = F_Q) -> float:
    """R = 2 pi f L / Q, ohm."""
    return 2.0 * math.pi * f * L / q


def trace_length(shape: str, n: float, d_avg: float) -> float:
    """Mean-turn estimate of the trace length: n turns of the perimeter at d_avg, m."""
    return n * PERIMETER[_check_shape(shape)](d_avg)


def oxide_capacitance(length: float, w: float, eps_r: float = EPS_OX, t: float = T_OX) -> float:
    """Cox = eps_ox l w / t, F (parallel plate, no fringe)."""
    return eps_r * EPS0 * length * w / t


def self_resonance(L: float, C: float) -> float:
    """f = 1 / (2 pi sqrt(L C)), Hz."""
    return 1.0 / (2.0 * math.pi * math.sqrt(L * C))


@dataclass(frozen=True)
class Geometry:
    """Spiral geometry; lengths in micrometres, as in the geometry file."""

    shape: str
    n: float
    w: float
    s: float
    d_out: float

    def __post_init__(self) -> None:
        _check_shape(self.shape)
        for name in ("n", "w", "s", "d_out"):
            _check_number(name, getattr(self, name))
        if self.n <= 0:
            raise ValueError(f"turns n must be > 0, got {self.n!r}")
        if self.w <= 0:
            raise ValueError(f"trace width w must be > 0 um, got {self.w!r}")
        if self.s < 0:
            raise ValueError(f"spacing s must be >= 0 um, got {self.s!r}")
        if self.d_out <= 0:
            raise ValueError(f"outer diameter d_out must be > 0 um, got {self.d_out!r}")
        if self.d_in <= 0:
            raise ValueError(
                f"{self.n:g} turns of w {self.w:g} um and s {self.s:g} um do not fit in "
                f"d_out {self.d_out:g} um (d_in would be {self.d_in:g} um)"
            )

    @property
    def d_in(self) -> float:
        return inner_diameter(self.n, self.w, self.s, self.d_out)

    @classmethod
    def from_mapping(cls, table: dict) -> "Geometry":
        missing = [k for k in GEOMETRY_KEYS if k not in table]
        unknown = [k for k in table if k not in GEOMETRY_KEYS]
        if missing:
            raise ValueError(f"missing geometry key(s): {', '.join(missing)}")
        if unknown:
            raise ValueError(
                f"unknown geometry key(s): {', '.join(unknown)} (expected {', '.join(GEOMETRY_KEYS)})"
            )
        return cls(**{k: table[k] for k in GEOMETRY_KEYS})


@dataclass(frozen=True)
class Coil:
    """Element values of the lumped model, SI units."""

    geometry: Geometry
    L: float
    R: float
    Cox: float
    f_self: float


def model(g: Geometry) -> Coil:
    """Series L and R from a to b, with Cox/2 from each end to ground."""
    d_out, d_in, w = g.d_out * UM, g.d_in * UM, g.w * UM
    L = inductance(g.shape, g.n, d_out, d_in)
    Cox = oxide_capacitance(trace_length(g.shape, g.n, (d_out + d_in) / 2.0), w)
    # Lossless estimate: L against the Cox/2 at one end, the other end at AC ground.
    f_self = self_resonance(L, Cox / 2.0)
    return Coil(g, L, series_resistance(L), Cox, f_self)


def outside_compared_range(c: Coil) -> list[str]:
    """Each quantity of the coil that lies outside COMPARED_RANGE, as 'name value (min to max)'."""
    g = c.geometry
    values = {
        "L_nH": c.L * 1e9,
        "d_out": g.d_out,
        "n": g.n,
        "s/w": g.s / g.w,
        "rho": (g.d_out - g.d_in) / (g.d_out + g.d_in),
    }
    outside = []
    for name, value in values.items():
        low, high = COMPARED_RANGE[name]
        if not low <= value <= high:
            outside.append(f"{name} {value:.4g} ({low:g} to {high:g})")
    return outside


def range_report(c: Coil) -> str:
    outside = outside_compared_range(c)
    if not outside:
        return "inside the range compared with field solvers"
    return "OUTSIDE the range compared with field solvers, an extrapolation: " + ", ".join(outside)


def parse_set(item: str) -> tuple[str, object]:
    """key=value from --set; the value is read as a TOML value, else as a bare string."""
    key, sep, text = item.partition("=")
    key, text = key.strip(), text.strip()
    if not sep or not key or not text:
        raise ValueError(f"--set expects key=value, got {item!r}")
    if key not in GEOMETRY_KEYS:
        raise ValueError(f"--set: unknown geometry key {key!r} (expected {', '.join(GEOMETRY_KEYS)})")
    try:
        value = tomllib.loads(f"v = {text}")["v"]
    except tomllib.TOMLDecodeError:
        value = text
    return key, value


def load_geometry(path: Path, overrides: list[tuple[str, object]] = ()) -> Geometry:
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise ValueError(f"cannot read geometry file {path}: {e.strerror}") from e
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"geometry file {path} is not valid TOML: {e}") from e
    extra = [k for k in data if k != GEOMETRY_TABLE]
    if extra:
        raise ValueError(f"{path}: unknown key(s) {', '.join(extra)}; expected only the [{GEOMETRY_TABLE}] table")
    table = data.get(GEOMETRY_TABLE)
    if not isinstance(table, dict):
        raise ValueError(f"{path}: missing the [{GEOMETRY_TABLE}] table")
    table = dict(table)
    table.update(overrides)
    try:
        return Geometry.from_mapping(table)
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from e


def summary(c: Coil) -> str:
    return (
        f"L = {c.L * 1e9:.4g} nH, R = {c.R:.4g} ohm, "
        f"Cox = {c.Cox * 1e15:.4g} fF, f_self = {c.f_self / 1e9:.4g} GHz"
    )


def subckt(c: Coil, source: str) -> str:
    g = c.geometry
    return "\n".join([
        f"* generated by python -m roapeak.coil from {source}: do not edit",
        f"* shape  {g.shape}",
        f"* n      {g.n:g} turns",
        f"* w      {g.w:g} um (TopMetal2)",
        f"* s      {g.s:g} um",
        f"* d_out  {g.d_out:g} um",
        f"* d_in   {g.d_in:g} um",
        f"* L      {c.L * 1e9:.4g} nH (current-sheet expression)",
        f"* R      {c.R:.4g} ohm (Q = {Q_COIL:g} at {F_Q / 1e9:g} GHz)",
        f"* Cox    {c.Cox * 1e15:.4g} fF (oxide to substrate, Cox/2 at each end)",
        f"* f_self {c.f_self / 1e9:.4g} GHz (self-resonance estimate, L with Cox/2)",
        f"* range  {range_report(c)}",
        ".subckt roapeak_coil a b",
        f"L1 a m {c.L:.6e}",
        f"R1 m b {c.R:.6e}",
        f"C1 a 0 {c.Cox / 2.0:.6e}",
        f"C2 b 0 {c.Cox / 2.0:.6e}",
        ".ends roapeak_coil",
        "",
    ])


_REPO = Path(__file__).resolve().parent.parent
_DEFAULT_GEOMETRY = Path(__file__).resolve().with_name("coil.toml")


def _shown(path: Path) -> str:
    """The geometry path as written in the header: relative to the repository when inside it."""
    try:
        return path.resolve().relative_to(_REPO).as_posix()
    except ValueError:
        return str(path)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m roapeak.coil", description="Write the peaking coil's lumped SPICE model from its geometry.")
    ap.add_argument("--geometry", type=Path, default=_DEFAULT_GEOMETRY,
                    help="geometry file (default roapeak/coil.toml)")
    ap.add_argument("--out", type=Path, default=Path("build/coil/roapeak_coil.spice"),
                    help="subcircuit to write (default build/coil/roapeak_coil.spice)")
    ap.add_argument("--set", dest="sets", action="append", default=[], metavar="KEY=VALUE",
                    help="override one geometry value, e.g. --set n=6 (repeatable)")
    args = ap.parse_args(argv)
    try:
        overrides = [parse_set(item) for item in args.sets]
        coil = model(load_geometry(args.geometry, overrides))
        source = _shown(args.geometry)
        if args.sets:
            source += " with " + " ".join(args.sets)
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(subckt(coil, source))
    except ValueError as e:
        print(f"roapeak.coil: error: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"roapeak.coil: error: cannot write {args.out}: {e.strerror}", file=sys.stderr)
        return 1
    print(summary(coil))
    print(f"geometry {range_report(coil)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
