import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

CONFIG = """include = "signoff/flushrail.limits.toml"

[library]
cells = ["tgate"]
schematic = "spice/{{cell}}.sp"

[[bench]]
name = "{bench}"
deck = "{bench}.sp"
"""


def run_cosim(tmp_path, bench, wrapper, deck):
    """Runs a d_cosim deck through signoff in a copy of the project under a path with capitals."""
    project = tmp_path / "Clone" / "FlushRail"
    for name in (f"spice/{wrapper}.sp", "spice/tgate.sp", "signoff/flushrail.limits.toml", f"build/{wrapper}.vvp"):
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, project / name)
    (project / f"{bench}.sp").write_text(deck)
    (project / f"{bench}.toml").write_text(CONFIG.format(bench=bench))
    assert str(project) != str(project).lower()

    result = subprocess.run(["signoff", "sim", f"{bench}.toml", bench, "--corner", "tt", "--out", "build/run"],
                            cwd=project, capture_output=True, text=True, env=os.environ)
    folder = project / f"build/run/spec/{bench}/tt"
    assert result.returncode == 0, result.stdout + result.stderr
    log = (folder / "run.log").read_text()
    assert "Unable to open" not in log
    return folder
