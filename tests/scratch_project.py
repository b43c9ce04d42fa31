"""A scratch project beside the tests, where signoff extracts cells built from the records."""
import os
import shutil
import subprocess

from rfprimitives import build, netlist
from rfprimitives.cells.kinds import read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def extract(project, cells, parasitics="c"):
    """Build each record's cell in project, extract it with signoff, and return the paths of the netlists."""
    if shutil.which("signoff") is None:
        raise AssertionError("signoff is not installed")
    (project / "signoff").mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "signoff", "primitives.limits.toml"), project / "signoff")
    entries = []
    for name in cells:
        path = os.path.join(ROOT, "records", name + ".yaml")
        build.build(path, str(project / "build"), ["gds", "netlist"])
        ports = " ".join(netlist.ports(read(path)))
        entries.append(f'[[cell]]\nname = "{name}"\nports = "{ports}"\nparasitics = "{parasitics}"\n')
    names = ", ".join(f'"{name}"' for name in cells)
    (project / "signoff" / "scratch.toml").write_text(
        'include = "signoff/primitives.limits.toml"\nname = "scratch"\n\n[library]\n'
        f"cells = [{names}]\n"
        'layout = "build/gds/{cell}.gds"\nschematic = "build/netlist/{cell}.spice"\n\n' + "\n".join(entries))
    result = subprocess.run(["signoff", "extract", "signoff/scratch.toml", *cells], cwd=project,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: project / "build" / "extracted" / f"{name}.spice" for name in cells}
