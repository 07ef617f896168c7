import shutil
import subprocess
from pathlib import Path
from typing import List, NamedTuple

from model import mta

REPOSITORY = Path(__file__).resolve().parent.parent
RTL = REPOSITORY / "rtl"
BENCHES = REPOSITORY / "benches"

TX_SOURCES = [BENCHES / "lane_tx.sv", RTL / "prbs.sv", RTL / "mta_enc.sv", RTL / "tx_gear.sv"]
RX_SOURCES = [BENCHES / "lane_rx.sv", RTL / "mta_dec.sv", RTL / "prbs.sv"]

SYMBOLS_PER_WORD = 16
BITS_PER_WORD = 28
TIMEOUT_S = 600


class RtlError(RuntimeError):
    pass


class RxResult(NamedTuple):
    bits: List[int]
    flags: List[bool]  # per group, a step between L0 and L3 was received


PATTERN_OF_ORDER = {7: 0, 15: 1, 31: 2}


def _pattern(order):
    if order not in PATTERN_OF_ORDER:
        raise ValueError(f"no PRBS of order {order}")
    return PATTERN_OF_ORDER[order]


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RtlError(f"{name} not found on PATH")
    return path


def _run(command, workdir):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RtlError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise RtlError(f"{' '.join(map(str, command))} failed with code {result.returncode}\n"
                       f"{result.stdout}\n{result.stderr}")
    return result


def simulate(sources, top, plusargs, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    iverilog = _tool("iverilog")
    vvp = _tool("vvp")
    image = workdir / f"{top}.vvp"
    _run([iverilog, "-g2012", "-I", str(RTL), "-s", top, "-o", str(image)]
         + [str(source) for source in sources], workdir)
    return _run([vvp, "-n", str(image)] + [f"+{key}={value}" for key, value in plusargs.items()],
                workdir)


def read_column(path, count, low, high):
    """Integers, one a line, exactly count of them, each from low to high."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"{path} was not written")
    values = []
    for number, text in enumerate(path.read_text().split("\n"), start=1):
        if not text.strip():
            continue
        try:
            value = int(text)
        except ValueError:
            raise RtlError(f"{path}:{number}: {text!r} is not an integer") from None
        if not low <= value <= high:
            raise RtlError(f"{path}:{number}: {value} is outside {low} to {high}")
        values.append(value)
    if len(values) != count:
        raise RtlError(f"{path} holds {len(values)} values, {count} expected")
    return values


def read_lines(path, count):
    """ck200 lines as (t0, t1, t2), three hex bytes a line, exactly count lines."""
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"{path} was not written")
    lines = []
    for number, text in enumerate(path.read_text().split("\n"), start=1):
        if not text.strip():
            continue
        fields = text.split()
        try:
            values = tuple(int(field, 16) for field in fields)
        except ValueError:
            raise RtlError(f"{path}:{number}: {text!r} is not three hex bytes") from None
        if len(values) != 3 or any(not 0 <= value <= 0xFF for value in values):
            raise RtlError(f"{path}:{number}: {text!r} is not three hex bytes")
        lines.append(values)
    if len(lines) != count:
        raise RtlError(f"{path} holds {len(lines)} lines, {count} expected")
    return lines


def lines_to_symbols(lines):
    """Symbols in time order from thermometer lines; a line that is not thermometer raises."""
    symbols = []
    for t0, t1, t2 in lines:
        for k in range(8):
            levels = ((t0 >> k) & 1, (t1 >> k) & 1, (t2 >> k) & 1)
            if levels not in ((0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)):
                raise RtlError(f"lines {t0:02x} {t1:02x} {t2:02x} bit {k} is not a thermometer code")
            symbols.append(sum(levels))
    return symbols


def run_tx(words, idle_before, idle_after, seed, workdir, order=15):
    """Run the transmit logic on a burst of PRBS words between idle words.

    Returns a dict of lines, (t0, t1, t2) for every ck200 cycle from the first
    half of the first idle word on, and the symbols and data bits of the burst.
    """
    if words < 1 or idle_before < 0 or idle_after < 0:
        raise ValueError("words must be at least 1 and idle counts not negative")
    if not isinstance(seed, int):
        raise TypeError(f"seed must be an integer, not {type(seed).__name__}")
    pattern = _pattern(order)
    if seed & ((1 << order) - 1) == 0:
        raise ValueError(f"PRBS{order} seed must be non-zero in its low {order} bits")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = {name: workdir / f"tx_{name}.txt" for name in ("lines", "symbols", "bits")}
    for path in paths.values():
        path.unlink(missing_ok=True)

    plusargs = {"words": words, "idle_before": idle_before, "idle_after": idle_after,
                "seed": f"{seed:x}", "pattern": pattern}
    plusargs.update({name: str(path.resolve()) for name, path in paths.items()})
    simulate(TX_SOURCES, "lane_tx", plusargs, workdir)

    lines = read_lines(paths["lines"], 2 * (idle_before + words + idle_after))
    symbols = read_column(paths["symbols"], SYMBOLS_PER_WORD * words, 0, 3)
    bits = read_column(paths["bits"], BITS_PER_WORD * words, 0, 1)
    return {"lines": lines, "symbols": symbols, "bits": bits}


def _decode(symbols, workdir, order):
    pattern = _pattern(order)
    symbols = [int(s) for s in symbols]
    if not symbols or len(symbols) % mta.SYMBOLS_PER_GROUP:
        raise ValueError(f"{len(symbols)} symbols is not a whole number of groups")
    if any(s not in (0, 1, 2, 3) for s in symbols):
        raise ValueError("symbols must be 0 to 3")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    paths = {name: workdir / f"rx_{name}.txt" for name in ("symbols", "bits", "flags", "errors")}
    for path in paths.values():
        path.unlink(missing_ok=True)
    paths["symbols"].write_text("".join(f"{s}\n" for s in symbols))

    plusargs = {name: str(path.resolve()) for name, path in paths.items()}
    plusargs["pattern"] = pattern
    simulate(RX_SOURCES, "lane_rx", plusargs, workdir)

    groups = len(symbols) // mta.SYMBOLS_PER_GROUP
    bits = read_column(paths["bits"], mta.BITS_PER_GROUP * groups, 0, 1)
    flags = read_column(paths["flags"], groups, 0, 1)
    errors = read_column(paths["errors"], 1, 0, 2 ** 32 - 1)[0]
    return RxResult(bits, [bool(flag) for flag in flags]), errors


def run_rx(symbols, workdir, order=15):
    """Decode one burst of received symbols from burst start."""
    return _decode(symbols, workdir, order)[0]


def check_prbs(symbols, workdir, order=15):
    """PRBS checker count on the decoded burst, whole words only, three per lone wrong bit."""
    return _decode(symbols, workdir, order)[1]
