import os
import re

import pytest

CIRCUITS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "circuits")
DOCUMENT_WORDS = re.compile(r"\b(plan|architecture|brief|issue|review)\b", re.IGNORECASE)


def comments(path):
    with open(path) as file:
        for number, line in enumerate(file, start=1):
            if line.startswith("*"):
                yield number, line
            elif ";" in line:
                yield number, line.split(";", 1)[1]


@pytest.mark.parametrize("name", sorted(os.listdir(CIRCUITS)))
def test_circuit_comments_describe_the_design_itself(name):
    found = [f"{name}:{number}: {text.strip()}" for number, text in comments(os.path.join(CIRCUITS, name))
             if DOCUMENT_WORDS.search(text)]
    assert not found, "comments that refer to a planning document:\n" + "\n".join(found)


def test_a_reference_to_the_plan_is_found(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("* The coil terminals are the plan's; see there\nR1 a b 1k ; sized as the review asked\n"
                       "R2 plan review 1k\n")
    assert [number for number, text in comments(netlist) if DOCUMENT_WORDS.search(text)] == [1, 2]
