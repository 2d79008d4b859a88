"""Tests of the DRC report counter of the flow."""

import importlib.util
import pathlib
import xml.etree.ElementTree as ElementTree

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("drc_count", ROOT / "flow" / "drc_count.py")
drc_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drc_count)


def report(items):
    categories = "".join(f"<category><name>{name}</name><description>{text}</description></category>"
                         for name, text in [("M1.a", "Min. Metal1 width = 0.16"),
                                            ("M2.b", "Min. Metal2 space = 0.21"),
                                            ("M1.j/k", "Global Metal1 density [%] = 35.0 .. 60.0"),
                                            ("AFil.g2/g3", "Activ coverage ratio [%] = 25.00 .. 65.00")])
    markers = "".join(f"<item><category>'{name}'</category><cell>top</cell></item>" for name in items)
    return f"<?xml version='1.0'?><report-database><categories>{categories}</categories><items>{markers}</items></report-database>"


def write(tmp_path, text):
    path = tmp_path / "drc.lyrdb"
    path.write_text(text)
    return path


def test_counts_geometric_errors_only(tmp_path):
    path = write(tmp_path, report(["M1.a", "M1.j/k", "M2.b", "AFil.g2/g3", "M1.a"]))
    assert drc_count.count(path) == 3


def test_clean_report(tmp_path):
    assert drc_count.count(write(tmp_path, report([]))) == 0


def test_rule_without_description_counts(tmp_path):
    assert drc_count.count(write(tmp_path, report(["Via9.a"]))) == 1


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        drc_count.count(tmp_path / "absent.lyrdb")


def test_garbled_report_fails(tmp_path):
    with pytest.raises(ElementTree.ParseError):
        drc_count.count(write(tmp_path, report(["M1.a"])[:-30]))


def test_other_xml_fails(tmp_path):
    with pytest.raises(ValueError):
        drc_count.count(write(tmp_path, "<?xml version='1.0'?><html><items/></html>"))
