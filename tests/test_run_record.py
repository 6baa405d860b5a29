"""Commit of the working copy that the records name"""

import subprocess

import pytest

import run_record


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *words], cwd=folder,
                   check=True, capture_output=True)


def test_commit_of_a_clean_and_a_changed_copy(tmp_path):
    print("a new repository gives its short head, and a changed tracked file marks it")
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.spice").write_text("* deck\n")
    git(tmp_path, "add", "deck.spice")
    git(tmp_path, "commit", "-q", "-m", "deck")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    (tmp_path / "untracked.txt").write_text("not counted\n")
    assert run_record.commit(tmp_path) == head
    (tmp_path / "deck.spice").write_text("* deck, changed\n")
    assert run_record.commit(tmp_path) == f"{head} with uncommitted changes"


def test_folder_outside_git_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_record.commit(tmp_path)
