import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOAD = "from rfprimitives.layout import kit; kit.library(); print('loaded')"


def test_builds_load_the_kit_at_once():
    # the kit's loader shares one temp file name between processes; before each
    # load got its own folder, three rounds of four loads at once lost 3 of 12
    for _ in range(3):
        runs = [subprocess.Popen([sys.executable, "-c", LOAD], cwd=ROOT, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT, text=True) for _ in range(6)]
        outputs = [run.communicate()[0] for run in runs]
        assert [run.returncode for run in runs] == [0] * 6, outputs
        assert all(output.endswith("loaded\n") for output in outputs), outputs


def test_kit_load_leaves_no_temp_folder():
    before = set(os.listdir(tempfile.gettempdir()))
    subprocess.run([sys.executable, "-c", LOAD], cwd=ROOT, check=True, capture_output=True)
    left = {name for name in set(os.listdir(tempfile.gettempdir())) - before if name.startswith("sg13_pycells.")}
    assert left == set()
