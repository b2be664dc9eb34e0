# Cells bench deck

import re

from abode import design, spice

import cells_post


def settings(text):
    """The .ic values of the deck, by net."""
    return dict(re.findall(r"v\(xdut\.(\w+)\)=(\{vdd\}|0)", " ".join(line for line in text.splitlines()
                                                                      if line.startswith(".ic"))))


def test_the_state_starts_from_1001_and_the_counter_one_period_before_its_top_bit_changes():
    data = design.load()
    text = spice.bench_decks(data)["cells.sp"]
    values = settings(text)
    print(" ".join(f"{net}={value}" for net, value in values.items()))
    bits = [int(values[f"q_{n}"] == "{vdd}") for n in range(1, 33)]
    assert bits[:8] == [1, 0, 0, 1, 1, 0, 0, 1] and bits == bits[:4] * 8
    count = sum(int(values[f"count_{bit}"] == "{vdd}") << bit for bit in range(6))
    assert count == 31 and "count_6" not in values


def test_the_deck_follows_the_cell_count(few_variants):
    data = design.load(few_variants(4))
    text = spice.bench_decks(data)["cells.sp"]
    values = settings(text)
    assert sorted(name for name in values if name.startswith("q_")) == sorted(f"q_{n}" for n in range(1, 9))
    assert sum(int(values[f"count_{bit}"] == "{vdd}") << bit for bit in range(4)) == 7
    vectors = re.search(r"^wrdata cells\.txt (.*)$", text, re.M)[1].split()
    print(vectors)
    assert len(vectors) == 1 + 9 + 8
    assert cells_post.names_of(len(vectors) + 1) == [vector[2:-1].replace("xdut.", "") for vector in vectors]


def test_the_deck_needs_no_uic_and_waits_for_the_last_edge():
    text = spice.bench_decks(design.load())["cells.sp"]
    assert "uic" not in text.lower()
    stop = float(re.search(r"^tran \S+ (\S+)n ", text, re.M)[1])
    # Rising edge 3 enters at 31 ns, and the chain with every bit set took 30.2 ns at ss in the controller run
    assert stop >= 31 + 30.2
