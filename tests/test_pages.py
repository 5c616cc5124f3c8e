"""Pieces of the generated pages"""
import subprocess

import pytest

from rufmatch import pages


def test_a_list_table_with_and_without_widths():
    print("a two-row list-table, once with widths")
    text = pages.list_table("Title", ["a", "b"], [[1, ""], ["x", 2.5]])
    print(text)
    assert text == (".. list-table:: Title\n   :header-rows: 1\n\n   * - a\n     - b\n   * - 1\n     -\n"
                    "   * - x\n     - 2.5\n")
    assert pages.list_table("Title", ["a", "b"], [], [20, 50]).splitlines()[:3] == \
        [".. list-table:: Title", "   :header-rows: 1", "   :widths: 20 50"]


def test_the_revision_of_a_clean_and_a_changed_checkout(tmp_path):
    print("the revision of a new repository, before and after a change to its file")
    git = ["git", "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / "file").write_text("one\n")
    subprocess.run(git + ["add", "file"], cwd=tmp_path, check=True)
    subprocess.run(git + ["commit", "-q", "-m", "one"], cwd=tmp_path, check=True)
    clean = pages.revision(tmp_path)
    (tmp_path / "file").write_text("two\n")
    changed = pages.revision(tmp_path)
    print(f"  {clean!r}, {changed!r}")
    assert len(clean) >= 7 and " " not in clean and changed == f"{clean} with uncommitted changes"


def test_a_folder_outside_git_fails(tmp_path):
    print("the revision of a folder that is no repository")
    with pytest.raises(pages.PageError, match="git cannot name the commit"):
        pages.revision(tmp_path)
