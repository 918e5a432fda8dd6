"""One ngspice session a bench and corner, driven through its pipe so a search can choose its next
run from the last one's waveform while the models stay loaded.

Every command's output goes to session.log in the run folder. A session refuses to go on after
ngspice reports an error, aborts an analysis or exits.
"""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from zedrail.corners import corner as find_corner
from zedrail.corners import library_section, model_library
from zedrail.study import StudyError
from zedrail.study import measure as M
from zedrail.waves import RunError, read_wave

FAILED = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|no such vector|"
                    r"unknown|not found|could not find")
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


@dataclass(frozen=True)
class Setup:
    """What a bench needs of its corner: a header that loads the models at that corner and sets
    .temp and .param vdd, and VDD itself."""
    header: str
    vdd: float
    name: str


def setup_from_env() -> Setup:
    """The corner signoff runs a bench command at ($SIGNOFF_HEADER, $SIGNOFF_VDD)."""
    try:
        header, vdd = os.environ["SIGNOFF_HEADER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as e:
        raise StudyError(f"not run by signoff: {e}") from None
    return Setup(f".include {header}", vdd, os.environ.get("SIGNOFF_CORNER", "signoff"))


def setup_for(corner_name: str) -> Setup:
    """A corner of the locked configuration, with the kit's model library at its process."""
    c = find_corner(corner_name)
    header = library_section(model_library(), c.process)
    header += [f".temp {c.temp:g}", f".param vdd={c.vdd:g}"]
    return Setup("\n".join(header), c.vdd, c.name)


def read_run(path: Path, vectors: list[str], tstop: float) -> dict:
    """A transient's waveforms and time. ngspice may write one time point twice (at a
    breakpoint); the repeat is dropped. Time must then increase and reach tstop."""
    try:
        w = read_wave(path, vectors + ["time"])
    except RunError as e:
        raise StudyError(str(e)) from None
    t = w["time"]
    keep = np.concatenate([[True], np.diff(t) > 0])
    if np.any(np.diff(t) < 0) or keep.sum() < 3:
        raise StudyError(f"{path}: time does not increase")
    if t[-1] < tstop * (1 - M.WRITTEN_TIME_REL):
        raise StudyError(f"{path}: run ends at {t[-1]:.4e} s, before its stop {tstop:.4e} s")
    return {k: v[keep] for k, v in w.items()}


class Session:
    def __init__(self, folder: Path):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        self.log = open(self.folder / "session.log", "w")
        env = {**os.environ, "OMP_NUM_THREADS": "1"}
        self.proc = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.command(["set wr_singlescale", "set wr_vecnames"])

    def command(self, lines: list[str]) -> list[str]:
        """Send lines, wait until ngspice has run them; their output, or StudyError."""
        self.count += 1
        tag = f"zedrail_done_{self.count}"
        try:
            self.proc.stdin.write("\n".join(lines + [f"echo {tag}"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise StudyError(f"{self.folder}: ngspice has exited; see session.log") from None
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self.log.flush()
                raise StudyError(f"{self.folder}: ngspice exited during {lines[-1]!r}; "
                                 f"see session.log")
            self.log.write(line)
            if line.strip() == tag:
                break
            out.append(line)
        bad = [ln.strip() for ln in out if FAILED.search(ln) and not ln.lstrip().startswith("ngspice")]
        if bad:
            self.log.flush()
            raise StudyError(f"{self.folder}: ngspice: {bad[0]} (during {lines[-1]!r})")
        return out

    def tran(self, tstop: float, tmax: float, file: str, vectors: list[str]) -> dict:
        """One transient from 0 to tstop; the waveforms of `vectors` and time, read back."""
        (self.folder / file).unlink(missing_ok=True)          # never read an earlier run's file
        self.command(["reset", f"tran {tmax:.4e} {tstop:.6e} 0 {tmax:.4e}",
                      f"wrdata {file} {' '.join(vectors)}", "destroy all"])
        return read_run(self.folder / file, vectors, tstop)

    def op(self, file: str, vectors: list[str]) -> dict:
        (self.folder / file).unlink(missing_ok=True)
        self.command(["reset", "op", f"wrdata {file} {' '.join(vectors)}", "destroy all"])
        try:
            return read_wave(self.folder / file, vectors)
        except RunError as e:
            raise StudyError(str(e)) from None

    def close(self) -> None:
        try:
            self.proc.stdin.write("quit\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            pass
        self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
