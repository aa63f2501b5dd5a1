"""The import-circle check."""
import pytest

from weave_ladder.checks import imports


def package(tmp_path, files):
    root = tmp_path / "pkg"
    for name, text in {"__init__.py": "", **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_the_project_has_no_circle(capsys):
    assert imports.main([]) == 0
    assert "0 circles: PASS" in capsys.readouterr().out


def test_a_chain_passes(tmp_path):
    root = package(tmp_path, {"a.py": "from pkg import b\n", "b.py": "import pkg.c\n", "c.py": ""})
    assert imports.main([str(root)]) == 0


@pytest.mark.parametrize("a, b", [("from pkg import b\n", "def f():\n    from pkg import a\n"),
                                  ("def f():\n    from pkg import b\n", "from pkg import a\n")])
def test_a_circle_fails_whichever_side_imports_late(tmp_path, capsys, a, b):
    root = package(tmp_path, {"a.py": a, "b.py": b})
    assert imports.main([str(root)]) == 1
    assert "pkg.a -> pkg.b" in capsys.readouterr().out


def test_a_circle_through_subpackages_and_relative_imports_fails(tmp_path, capsys):
    root = package(tmp_path, {"x/__init__.py": "", "x/m.py": "from ..y import n\n",
                              "y/__init__.py": "", "y/n.py": "from pkg.x.m import thing\n"})
    assert imports.main([str(root)]) == 1
    assert "pkg.x.m -> pkg.y.n" in capsys.readouterr().out


def test_a_name_imported_from_a_module_counts_as_the_module(tmp_path):
    root = package(tmp_path, {"a.py": "from pkg.b import VALUE\n", "b.py": "from pkg.a import X\n"})
    assert imports.main([str(root)]) == 1


def test_a_garbled_module_fails(tmp_path, capsys):
    root = package(tmp_path, {"a.py": "def broken(:\n"})
    assert imports.main([str(root)]) == 2
    assert "can't be read as Python" in capsys.readouterr().err


def test_a_folder_that_is_no_package_fails(tmp_path, capsys):
    assert imports.main([str(tmp_path / "nothing")]) == 2
    assert "no package here" in capsys.readouterr().err
