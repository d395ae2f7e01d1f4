# Tests of layout builds side by side

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COPIES = 3


def test_builds_side_by_side_under_one_temporary_folder_agree(tmp_path):
    # copy the layout script and the Makefile three times
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    copies = []
    for index in range(COPIES):
        copy = tmp_path / f"copy{index}"
        (copy / "layout").mkdir(parents=True)
        shutil.copy(ROOT / "Makefile", copy / "Makefile")
        shutil.copy(ROOT / "layout" / "comparator.py", copy / "layout" / "comparator.py")
        copies.append(copy)

    # start every build at once, all under one TMPDIR
    env = dict(os.environ, TMPDIR=str(shared))
    builds = [subprocess.Popen(["make", "--no-print-directory", "build/gds/comparator.gds"], cwd=copy, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for copy in copies]
    outputs = [build.communicate(timeout=300)[0] for build in builds]
    for copy, build, output in zip(copies, builds, outputs):
        print(f"{copy.name}: exit {build.returncode}")
        assert build.returncode == 0, output

    # compare the bytes of the three GDS files
    data = [(copy / "build" / "gds" / "comparator.gds").read_bytes() for copy in copies]
    assert len(data[0]) > 10000
    assert all(other == data[0] for other in data[1:])
    assert not list(shared.iterdir()), "a build left files in the shared temporary folder"
