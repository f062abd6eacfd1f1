"""The tester's table of the second-temperature trim: the VTRIM code for a measured 27 to 125 C slope, within the
band of the code that the first calibration found at 27 C where the table has bands, and the clamp that keeps the
raw current inside the calibration's reach."""
import math
from dataclasses import dataclass
from pathlib import Path

CODES = 16
NOMINAL = 8
HEADER = ["vtrim", "slope_min_ppm", "slope_max_ppm", "raw_scale"]
BANDED = ["code_min", "code_max", *HEADER]
CAL_CODES = 32

# search code after the trim, estimated from the first calibration, kept one code inside 0 to 31
SEARCH_LIMITS = (1, 30)


class TrimTableError(ValueError):
    pass


@dataclass(frozen=True)
class TrimTable:
    slope_min: tuple
    slope_max: tuple
    raw_scale: tuple

    def code_for(self, slope_ppm):
        if not math.isfinite(slope_ppm):
            raise TrimTableError(f"slope {slope_ppm} is not a number")
        return next(code for code in range(CODES) if self.slope_min[code] <= slope_ppm < self.slope_max[code])

    def search_code(self, vtrim, cal_code):
        """The search code expected after moving from VTRIM 8 to vtrim, from the code found at VTRIM 8."""
        return 62 * ((0.75 + cal_code / 62) * self.raw_scale[NOMINAL] / self.raw_scale[vtrim] - 0.75)


@dataclass(frozen=True)
class BandedTable:
    """One TrimTable for each band of calibration codes, (code_min, code_max, table), the bands covering 0 to 31."""
    bands: tuple

    def band(self, cal_code):
        return next(table for low, high, table in self.bands if low <= cal_code <= high)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TrimTableError(f"no trim table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    header = lines[0].split(",") if lines else []
    if header == HEADER:
        return one_band(path, [line.split(",") for line in lines[1:]])
    if header != BANDED:
        raise TrimTableError(f"{path}: header is not {','.join(HEADER)} or {','.join(BANDED)}")
    rows = [line.split(",") for line in lines[1:]]
    groups = {}
    for row in rows:
        try:
            key = (int(row[0]), int(row[1]))
        except (ValueError, IndexError):
            raise TrimTableError(f"{path}: a calibration code band is not a whole number") from None
        groups.setdefault(key, []).append(row[2:])
    bands = sorted(groups)
    edges = [low for low, _ in bands] + [CAL_CODES]
    if not bands or edges[0] != 0 or any(high + 1 != edges[k + 1] or high < low for k, (low, high) in enumerate(bands)):
        raise TrimTableError(f"{path}: the calibration code bands {bands} do not cover 0 to {CAL_CODES - 1} in order")
    return BandedTable(tuple((low, high, one_band(path, groups[(low, high)], f" band {low} to {high}"))
                             for low, high in bands))


def one_band(path, rows, where=""):
    if len(rows) != CODES:
        raise TrimTableError(f"{path}{where}: {len(rows)} rows, expected {CODES}")
    try:
        codes = [int(row[0]) for row in rows]
        values = [[float(field) for field in row[1:]] for row in rows]
    except (ValueError, IndexError):
        raise TrimTableError(f"{path}{where}: a field is not a number") from None
    if any(len(row) != len(HEADER) for row in rows) or codes != list(range(CODES)):
        raise TrimTableError(f"{path}{where}: rows must be codes 0 to {CODES - 1} in order, {len(HEADER)} fields each")
    low, high, scale = zip(*values)
    if low[0] != -math.inf or high[-1] != math.inf:
        raise TrimTableError(f"{path}{where}: the slopes must run from -inf to inf")
    for code in range(CODES):
        if math.isnan(low[code]) or math.isnan(high[code]) or high[code] < low[code]:
            raise TrimTableError(f"{path}{where}: the slope interval of code {code} falls")
        if code and low[code] != high[code - 1]:
            raise TrimTableError(f"{path}{where}: a gap or overlap between codes {code - 1} and {code}")
        if not scale[code] > 0 or (code and not scale[code] > scale[code - 1]):
            raise TrimTableError(f"{path}{where}: raw_scale must be positive and rise with the code")
    return TrimTable(low, high, scale)


def band_of(table, cal_code):
    """The TrimTable that serves a part whose first calibration found cal_code."""
    return table.band(cal_code) if isinstance(table, BandedTable) else table


def choose(table, slope_ppm, cal_code):
    """(vtrim, the table's vtrim, clamped) for a part whose first calibration at VTRIM 8 found cal_code."""
    if not 0 <= cal_code <= 31:
        raise TrimTableError(f"calibration code {cal_code} is outside 0 to 31")
    table = band_of(table, cal_code)
    wanted = table.code_for(slope_ppm)
    code = wanted
    while not SEARCH_LIMITS[0] <= table.search_code(code, cal_code) <= SEARCH_LIMITS[1] and code != NOMINAL:
        code += 1 if code < NOMINAL else -1
    return code, wanted, code != wanted
