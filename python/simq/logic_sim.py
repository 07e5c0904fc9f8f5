"""Run simq_logic in Icarus, closed through cocotb around the sampled loop model."""

import contextlib
import importlib
import inspect
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
PLANT = ROOT / "tests" / "logic"
TOPLEVEL = "simq_logic"
MODEL = "simq.model"

_FIGURE = re.compile(r"^(\w+) = (\d+)$")


class LogicSimError(RuntimeError):
    pass


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOPLEVEL for path in sources):
        raise LogicSimError(f"{RTL}: no {TOPLEVEL}.sv")
    return sources


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicSimError(f"{name} is not installed")
    return path


def _model():
    try:
        return importlib.import_module(MODEL)
    except ImportError as error:
        raise LogicSimError(f"the loop model {MODEL} can't be imported: {error}") from error


def _fit_for_job(fit):
    """Check the fit in this process and return what the simulator's side loads again."""
    model = _model()
    if isinstance(fit, (str, os.PathLike)):
        path = Path(fit).resolve()
        if not path.is_file():
            raise model.ModelError(f"fit file {path} is missing")
        model.load_fit(str(path))
        return str(path)
    if not isinstance(fit, dict):
        raise model.ModelError(f"fit must be a path or a dict, not {type(fit).__name__}")
    model.load_fit(fit)
    try:
        return json.loads(json.dumps(fit))
    except TypeError as error:
        raise model.ModelError(f"fit is not plain JSON data: {error}") from error


def _check_loop_options(options):
    allowed = inspect.signature(_model().Loop.__init__).parameters
    unknown = sorted(set(options) - {name for name, p in allowed.items()
                                     if p.kind is inspect.Parameter.KEYWORD_ONLY})
    if unknown:
        raise TypeError(f"unknown loop options: {', '.join(unknown)}")
    for name, value in options.items():
        values = value if isinstance(value, (tuple, list)) else [value]
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
            raise ValueError(f"loop option {name} must be finite numbers, not {value!r}")
    return {name: list(value) if isinstance(value, tuple) else value for name, value in options.items()}


def _check_rate(fin):
    if not isinstance(fin, (int, float)) or not math.isfinite(fin) or not 100e6 <= fin <= 2e9:
        raise ValueError(f"input rate {fin!r} Hz is outside 100 MHz to 2 GHz")
    return float(fin)


def _check_positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _settings(settings):
    limits = {"settle_cycles": 255, "decisions": 15, "duty_wait": 255, "lock_count": 255,
              "loss_count": 255}
    checked = {}
    for name, value in settings.items():
        if name not in limits:
            raise TypeError(f"unknown register setting {name}")
        if value is None:
            continue
        if not isinstance(value, int) or not 0 <= value <= limits[name]:
            raise ValueError(f"{name} must be an integer from 0 to {limits[name]}, not {value!r}")
        checked[name] = value
    return checked


@contextlib.contextmanager
def _plant_on_path():
    added = [str(PLANT), str(ROOT / "python")]
    saved = list(sys.path)
    sys.path[:0] = [path for path in added if path not in sys.path]
    try:
        yield
    finally:
        sys.path[:] = saved


def simulate(folder, test_module, job, *, metastability=False):
    """Compile once into folder, run one cocotb test module on the job, return its result.

    With metastability, every synchroniser takes a changed bit one cycle late at random
    (SIMQ_METASTABILITY in simq_sync), so a code that crosses bit by bit can tear.
    """
    from cocotb_tools.runner import get_results, get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    _tool("iverilog")
    _tool("vvp")
    job_path = folder / "job.json"
    result_path = folder / "result.json"
    job_path.write_text(json.dumps(job, indent=1))
    if result_path.exists():
        result_path.unlink()
    runner = get_runner("icarus")
    with _plant_on_path():
        try:
            runner.build(sources=rtl_sources(), hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                         defines={"SIMQ_METASTABILITY": 1} if metastability else {},
                         always=True, timescale=("1ns", "1ps"), log_file=folder / "build.log")
        except (RuntimeError, SystemExit) as error:
            raise LogicSimError(f"Icarus could not compile rtl/ (see {folder / 'build.log'})") from error
        try:
            runner.test(test_module=test_module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim_build",
                        test_dir=folder, extra_env={"SIMQ_LOGIC_JOB": str(job_path)},
                        results_xml=str(folder / "results.xml"), log_file=folder / "sim.log")
        except (RuntimeError, SystemExit) as error:
            if not result_path.exists():
                raise LogicSimError(f"the simulation failed (see {folder / 'sim.log'})") from error
    if not result_path.exists():
        raise LogicSimError(f"the simulation wrote no result (see {folder / 'sim.log'})")
    try:
        result = json.loads(result_path.read_text())
    except json.JSONDecodeError as error:
        raise LogicSimError(f"{result_path}: garbled result") from error
    if "crash" in result:
        raise LogicSimError(f"the simulation crashed (see {folder / 'sim.log'}):\n{result['crash']}")
    try:
        _, failed = get_results(folder / "results.xml")
    except RuntimeError as error:
        raise LogicSimError(f"no cocotb results in {folder} (see {folder / 'sim.log'})") from error
    if failed:
        raise LogicSimError(f"the cocotb test failed (see {folder / 'sim.log'})")
    return result


def _runs(fit, folder, runs):
    job = {"model": MODEL, "fit": _fit_for_job(fit), "runs": runs}
    results = simulate(folder, "logic_runs", job)["results"]
    if len(results) != len(runs):
        raise LogicSimError(f"{len(results)} results for {len(runs)} runs")
    return results


def cold_start(fit, fin, folder, *, timeout_us=20.0, settle_cycles=None, decisions=None,
               duty_wait=None, lock_count=None, loss_count=None, **loop_options):
    """Enable and start as the bring-up would, and return lock_us, band, trim, t0, t1 and flags."""
    return sweep(fit, [fin], folder, timeout_us=timeout_us, settle_cycles=settle_cycles,
                 decisions=decisions, duty_wait=duty_wait, lock_count=lock_count,
                 loss_count=loss_count, **loop_options)[0]


def sweep(fit, fins, folder, *, timeout_us=20.0, settle_cycles=None, decisions=None,
          duty_wait=None, lock_count=None, loss_count=None, **loop_options):
    """One cold start at each input rate, all in one simulator run."""
    if isinstance(fins, (str, bytes)) or not hasattr(fins, "__iter__"):
        raise TypeError("fins must be a list of input rates")
    rates = [_check_rate(fin) for fin in fins]
    if not rates:
        raise ValueError("fins is empty")
    settings = _settings({"settle_cycles": settle_cycles, "decisions": decisions,
                          "duty_wait": duty_wait, "lock_count": lock_count, "loss_count": loss_count})
    run = {"kind": "cold_start", "loop": _check_loop_options(loop_options),
           "timeout_us": _check_positive("timeout_us", timeout_us), "settings": settings}
    return _runs(fit, folder, [dict(run, fin=fin) for fin in rates])


def trim_search(fit, fin, folder, *, band, vctrl, vdcc, timeout_us=20.0, settle_cycles=None,
                decisions=None, duty_wait=None, **loop_options):
    """Forced band, trim search only, from the given vctrl and vdcc: t0, t1 and trim.

    The model is held while the logic runs its bias and duty steps and presets vctrl, and starts
    from vctrl and vdcc at the forced band when preset is released. The fit therefore needs no
    reset band and no preset part. Without a dcc part the model's vdcc stays at vdcc.
    """
    if not isinstance(band, int) or not 0 <= band <= 7:
        raise ValueError(f"band must be an integer from 0 to 7, not {band!r}")
    for name, value in (("vctrl", vctrl), ("vdcc", vdcc)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a voltage, not {value!r}")
    settings = _settings({"settle_cycles": settle_cycles, "decisions": decisions,
                          "duty_wait": duty_wait})
    options = _check_loop_options(dict(loop_options, vctrl=float(vctrl), vdcc=float(vdcc)))
    run = {"kind": "trim_search", "fin": _check_rate(fin), "band": band, "loop": options,
           "timeout_us": _check_positive("timeout_us", timeout_us), "settings": settings}
    result = _runs(fit, folder, [run])[0]
    if not result["trim_done"]:
        raise LogicSimError("the trim search did not finish")
    return result


def reset_test(folder, *, x_on_dec=False):
    """Icarus reset test: count output bits that were ever x or z, and safe-value mismatches."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"
    bench = PLANT / "reset_tb.sv"
    if not bench.is_file():
        raise LogicSimError(f"{bench} is missing")
    compile_run = subprocess.run([_tool("iverilog"), "-g2012", "-Wall", "-o", str(binary), "-s", "reset_tb",
                                  *map(str, rtl_sources()), str(bench)],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise LogicSimError(f"Icarus could not compile the reset test:\n{compile_run.stderr}")
    arguments = [_tool("vvp"), "-n", str(binary)] + (["+x_on_dec"] if x_on_dec else [])
    run = subprocess.run(arguments, capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicSimError(f"the reset test exited {run.returncode} (see {folder / 'reset.log'})")
    return parse_reset_log(run.stdout)


def parse_reset_log(text):
    figures = {}
    for line in text.splitlines():
        match = _FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in ("unknown_outputs", "reset_mismatches", "reset_checks") if name not in figures]
    if missing:
        raise LogicSimError(f"reset test log lacks {', '.join(missing)}")
    if figures["reset_checks"] == 0:
        raise LogicSimError("the reset test made no check")
    return figures
