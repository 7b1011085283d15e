# ----------------------------------------------------------------------------
# test_request.py: build requests refused before any session
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

import pytest

from conftest import CASES
from tethra import config, request
from tethra.request import BuildError


# ----------------------------------------------------------------------------
# Names and configurations
# ----------------------------------------------------------------------------
def test_every_repeated_name_is_named_once():
    with pytest.raises(BuildError, match="^cell inv, th22 given twice$"):
        request.once(["th22", "inv", "th22", "th12", "inv", "th22"], "cell")
    request.once(["inv", "th22"], "cell")


@pytest.mark.parametrize("order", [1, -1])
def test_two_sign_off_configurations_at_one_corner_in_either_order(order):
    tiny, other = config.load("tiny", CASES), config.load("tiny_signoff_tt", CASES)
    first, second = [tiny, other][::order]
    with pytest.raises(BuildError, match=f"configurations {first.name} and {second.name} "
                                         "are both sign-off configurations at tt_025C_1v80"):
        request.one_per_corner([first, second])


def test_other_configuration_may_share_a_sign_off_corner():
    tiny, other = config.load("tiny", CASES), config.load("tiny_other", CASES)
    request.one_per_corner([tiny, other])
    request.one_per_corner([other, dataclasses.replace(other, name="second")])


# ----------------------------------------------------------------------------
# Output folders
# ----------------------------------------------------------------------------
def test_missing_folder_is_accepted_and_not_made(tmp_path):
    request.writable(tmp_path / "a" / "b" / "lib", "--lib")
    assert list(tmp_path.iterdir()) == []


def test_folder_under_a_file_is_refused(tmp_path):
    (tmp_path / "a").write_text("a file\n")
    with pytest.raises(BuildError, match=f"--lib {tmp_path}/a/b: {tmp_path}/a is a file"):
        request.writable(tmp_path / "a" / "b", "--lib")


def test_folder_that_cannot_be_written_is_refused():
    with pytest.raises(BuildError, match="--reports /sys/tethra: /sys can't be written"):
        request.writable(Path("/sys/tethra"), "--reports")


def test_broken_link_is_refused(tmp_path):
    (tmp_path / "lib").symlink_to(tmp_path / "absent")
    with pytest.raises(BuildError, match="is a broken link"):
        request.writable(tmp_path / "lib" / "tt_025C_1v80", "--lib")


def test_outputs_of_a_sign_off_configuration_only(tmp_path):
    (tmp_path / "taken").write_text("a file\n")
    other = config.load("tiny_other", CASES)
    request.outputs([other], tmp_path / "taken", None, None, None, None)
    with pytest.raises(BuildError, match="--lib"):
        request.outputs([config.load("tiny", CASES)], tmp_path / "taken", None, None, None, None)
