# Shared fixtures

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))


@pytest.fixture
def post(capsys):
    """Run a post script on a log and return its exit code, output and errors."""
    def run(script, path):
        print(f"{script.__name__} {path.name}")
        code = script.main([str(path)])
        output = capsys.readouterr()
        print(output.out + output.err)
        return code, output.out, output.err
    return run


@pytest.fixture
def on_waveform(tmp_path):
    """Run a bench's own measures on a written waveform, then its post script as signoff runs it."""
    def run(bench, script, waveform):
        control = re.search(r"(?ms)^\.control\s*$.*?^\.endc\s*$", bench.read_text())
        assert control, f"{bench}: no .control block"
        deck = tmp_path / "waveform.sp"
        deck.write_text(waveform + control[0] + "\n.end\n")

        print("ngspice on the written waveform with the bench's measures")
        environment = os.environ | {"OMP_NUM_THREADS": "1"}
        with open(tmp_path / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment)
        assert done.returncode == 0, (tmp_path / "run.log").read_text()

        print("post script as signoff runs it")
        done = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                              env=environment | {"SIGNOFF_DIR": str(tmp_path)})
        print(done.stdout + done.stderr)
        return done
    return run


@pytest.fixture
def few_variants(tmp_path):
    """The sizing of design/dca.json cut to its first variants, on an array of twice as many cells."""
    def cut(variants):
        data = json.loads((ROOT / "design" / "dca.json").read_text())
        data["cells"] = dict(list(data["cells"].items())[:variants])
        data["array"]["cells"] = 2 * variants
        path = tmp_path / f"dca_{variants}.json"
        path.write_text(json.dumps(data, indent=1))
        print(f"sizing of {variants} variants and {2 * variants} cells")
        return path
    return cut


@pytest.fixture
def refuse_writes(monkeypatch):
    """Refuse copies into a folder, as a read-only folder does for a user other than root. Tests run as root,
    for whom a folder without write permission still takes files."""
    copy = shutil.copyfile

    def into(folder):
        def refusing(source, target):
            if Path(target).parent == Path(folder):
                raise PermissionError(13, "Permission denied", str(target))
            return copy(source, target)
        monkeypatch.setattr(shutil, "copyfile", refusing)
    return into


@pytest.fixture
def written_by_ngspice(tmp_path):
    """Breakpoints of named signals as PWL sources, written by ngspice's wrdata into a file of the run folder."""
    def write(points, file, end, step):
        sources = []
        for name, line in points.items():
            pairs = " ".join(f"{time:.6e} {value:.6e}" for time, value in line)
            sources.append(f"v{name} {name} 0 pwl({pairs})\nr{name} {name} 0 1meg")
        vectors = " ".join(f"v({name})" for name in points)
        deck = (f"{Path(file).stem} waveforms\n" + "\n".join(sources) + "\n.control\nset wr_singlescale\n"
                f"set wr_vecnames\ntran {step:.6e} {end:.6e}\nwrdata {file} {vectors}\n.endc\n.end\n")
        (tmp_path / "waveforms.sp").write_text(deck)
        print("ngspice writes the waveforms")
        done = subprocess.run(["ngspice", "-b", "waveforms.sp"], cwd=tmp_path, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
        assert done.returncode == 0, done.stdout + done.stderr
        return tmp_path
    return write
