#------------------------------------------------------------------------------
# model.py  Build and run the Verilator model of the modulator
#------------------------------------------------------------------------------
import pathlib
import subprocess

import numpy as np

from . import F_CENTER_HZ, FS_CLOCK_HZ
from .spectrum import sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "bpsd_model.sv", ROOT / "model" / "bpsd_model_tb.sv"]
TOP = "bpsd_model_tb"

# the model's error inputs, all zero by default
ERRORS = ("eps_gq_1", "eps_s_1", "eps_res_1", "eps_gq_2", "eps_s_2", "eps_res_2",
          "eps_a_res1", "eps_a_res2", "eps_dac1", "eps_dac2")


class ModelError(Exception):
    pass


def build(folder):
    """Verilate and compile the model into folder; returns the executable."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "-j", "1", "--top-module", TOP,
               "-Mdir", str(folder / "obj")] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    executable = folder / "obj" / f"V{TOP}"
    if result.returncode != 0 or not executable.is_file():
        raise ModelError(f"model build failed, see {folder / 'build.log'}")
    return executable


def run(executable, folder, name="run", **settings):
    """One model run; returns an array of clocks by (y, four states)."""
    folder = pathlib.Path(folder)
    out = folder / f"{name}.out"
    arguments = [str(pathlib.Path(executable).resolve()), f"+out={out.resolve()}"]
    for key, value in settings.items():
        arguments.append(f"+{key}={value}")
    result = subprocess.run(arguments, capture_output=True, text=True, timeout=600, cwd=folder)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    clocks = int(settings.get("clocks", 65536))
    try:
        data = np.loadtxt(out, ndmin=2)
    except ValueError as error:
        raise ModelError(f"model run {name}: unreadable output ({error})") from error
    if data.shape != (clocks, 5) or not np.all(np.isfinite(data)):
        raise ModelError(f"model run {name}: expected {clocks} finite rows of 5, got {data.shape}")
    return data


def impulse_responses(executable, folder, length=12, **errors):
    """NTF and STF impulse responses with the quantizer linearised to a gain of 2."""
    common = dict(clocks=length + 4, linear=1, **errors)
    noise = run(executable, folder, "ntf", impulse_e=2, **common)[2:2 + length, 0]
    signal = run(executable, folder, "stf", impulse_x=2, **common)[2:2 + length, 0]
    return noise, signal


def coherent_tone(target_hz, clocks):
    """Nearest frequency with a whole, odd number of cycles in the record."""
    cycles = int(round(target_hz * clocks / FS_CLOCK_HZ))
    if cycles % 2 == 0:
        cycles += 1
    return cycles * FS_CLOCK_HZ / clocks


def tone_run(executable, folder, level_dbfs, tone_hz, clocks=65536, settle=1024, **settings):
    """SNDR (dB) and peak held states of one tone, after settle clocks."""
    amplitude = 10 ** (level_dbfs / 20.0)
    data = run(executable, folder, f"tone_{level_dbfs:+.1f}", clocks=clocks + settle,
               amplitude=amplitude, frequency=tone_hz, **settings)
    value, _ = sndr(data[settle:, 0], tone_hz)
    return value, np.abs(data[settle:, 1:]).max(axis=0)


def sweep(executable, folder, levels_dbfs, tone_hz=None, clocks=65536, **settings):
    """SNDR against input level; returns a list of (level, sndr, state peaks)."""
    if tone_hz is None:
        tone_hz = coherent_tone(F_CENTER_HZ + 4e3, clocks)
    return [(level, *tone_run(executable, folder, level, tone_hz, clocks, **settings))
            for level in levels_dbfs]
