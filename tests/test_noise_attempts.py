import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "records"))

import noise_attempts  # noqa: E402

OTA = """* ota
.subckt ota inp inn out vbn vbnc vbp vbpc vdd vss
xm1 fold1 inp tail vss sg13_lv_nmos w=96u l=0.2u ng=32
xm10 src2 mir vss vss sg13_lv_nmos w=24.6u l=0.25u ng=12
xcload out vss cap_cmim w=37.4u l=37.4u
.ends ota
"""


def project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "ota.spice").write_text(OTA)
    return tmp_path


def test_edit_replaces_only_the_named_instance(tmp_path):
    folder = project(tmp_path)
    noise_attempts.apply(str(folder), {"spice/ota.spice": {"xm1": "xm1 fold1 inp tail vss sg13_lv_nmos w=18u l=0.3u ng=8"}})
    text = (folder / "spice" / "ota.spice").read_text()
    assert "xm1 fold1 inp tail vss sg13_lv_nmos w=18u l=0.3u ng=8\n" in text
    assert "w=96u" not in text
    assert "xm10 src2 mir vss vss sg13_lv_nmos w=24.6u" in text


def test_edit_removes_an_instance(tmp_path):
    folder = project(tmp_path)
    noise_attempts.apply(str(folder), {"spice/ota.spice": {"xcload": None}})
    text = (folder / "spice" / "ota.spice").read_text()
    assert "xcload" not in text and ".ends ota" in text


def test_missing_instance_fails(tmp_path):
    folder = project(tmp_path)
    with pytest.raises(SystemExit):
        noise_attempts.apply(str(folder), {"spice/ota.spice": {"xm99": "xm99 a b c d sg13_lv_nmos w=1u l=1u"}})


def test_every_variant_names_lines_of_the_product():
    # each edit must find its instance in today's netlists, or the record would stop halfway
    root = os.path.join(HERE, "..")
    for variants in (noise_attempts.DESIGNS, noise_attempts.LEVERS):
        for name, (_, edits) in variants.items():
            for path, lines in edits.items():
                with open(os.path.join(root, path)) as handle:
                    text = handle.read()
                for instance in lines:
                    assert f"\n{instance} " in text, (name, path, instance)
