# ------------------------------------------------------------------------------
# test_domino.py     Network expressions and switch-level vectors
# ------------------------------------------------------------------------------

import pytest

from prelix import domino

GT = "(A1&B1_N|A0&B0_N&(A1&B1|B1_N&A1_N))&EQIN"
EQ = "(A1&B1|A1_N&B1_N)&(A0&B0|A0_N&B0_N)&EQIN"


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def test_parse_and_text_round_trip():
    for network in (GT, EQ):
        assert domino.text(domino.parse(network)) == network


@pytest.mark.parametrize("network", ["(A1|B1&EQIN", "A1&&EQIN", "A1&EQIN)", "A1+B1&EQIN", "", "A1&|EQIN"])
def test_garbled_expression_fails(network):
    with pytest.raises(domino.NetworkError):
        domino.parse(network)


def test_value_needs_every_pin():
    with pytest.raises(domino.NetworkError, match="no value for pin"):
        domino.value(domino.parse("A1&EQIN"), {"EQIN": 1})


@pytest.mark.parametrize("network, message", [
    ("EQIN&(A1&B1_N|A0&B0_N&(A1&B1|B1_N&A1_N))", "must end with EQIN"),
    ("(A1&B1_N|A0&B0_N)&EQIN&(A1&B1|B1_N&A1_N)", "must end with EQIN"),
    ("A1&EQIN&B1&EQIN", "only the foot device"),
    ("(A1&EQIN|B1)&EQIN", "only the foot device"),
    ("EQIN|A1", "must end with EQIN"),
    ("A1", "must end with EQIN"),
])
def test_eqin_at_the_top_or_in_the_middle_is_refused(network, message):
    with pytest.raises(domino.NetworkError, match=message):
        domino.devices(domino.parse(network))


def test_eqin_at_the_foot_is_accepted():
    for network in (GT, EQ, "A1&EQIN"):
        assert domino.devices(domino.parse(network))[-1].pin == "EQIN"
        assert domino.devices(domino.parse(network))[-1].lower == "VGND"


def test_extra_pin_fails():
    with pytest.raises(domino.NetworkError, match="dual-rail"):
        domino.cell_pins("A1&C&EQIN")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_devices_of_gt_from_node_to_ground():
    found = [(device.name, device.pin, device.upper, device.lower)
             for device in domino.devices(domino.parse(GT))]
    assert found == [
        ("mna1_1", "A1", "x", "n1"),
        ("mnb1_n_1", "B1_N", "n1", "n2"),
        ("mna0_1", "A0", "x", "n3"),
        ("mnb0_n_1", "B0_N", "n3", "n4"),
        ("mna1_2", "A1", "n4", "n5"),
        ("mnb1_1", "B1", "n5", "n2"),
        ("mnb1_n_2", "B1_N", "n4", "n6"),
        ("mna1_n_1", "A1_N", "n6", "n2"),
        ("mneqin_1", "EQIN", "n2", "VGND"),
    ]


def test_longest_stack_is_five():
    assert domino.longest_stack(domino.parse(GT)) == 5
    assert domino.longest_stack(domino.parse(EQ)) == 5


# ------------------------------------------------------------------------------
# Switch level
# ------------------------------------------------------------------------------

def test_connected_nets_by_hand():
    # A = 01, B = 10: A0 and B0_N join n3 and n4 to the node; B1_N is off,
    # so n6 stays with the foot net n2 through A1_N
    network = domino.devices(domino.parse(GT))
    state = {**domino.rails({"A1": 0, "A0": 1, "B1": 1, "B0": 0}), "EQIN": 1}
    assert domino.connected(network, state) == ["n3", "n4"]
    assert domino.joined(network, {"A1": 0, "A0": 1, "B1": 1, "B0": 0}) == ["n3", "n4"]


def test_grounded_group_is_low_and_floating_group_keeps_its_level():
    network = domino.devices(domino.parse("A1&B1&EQIN"))
    levels = domino.after(network, {"n1": 1, "n2": 1}, {"EQIN": 1, "A1": 0, "B1": 1}, evaluate=False)
    assert levels == {"n1": 0, "n2": 0}
    levels = domino.after(network, {"n1": 0, "n2": 1}, {"EQIN": 0, "A1": 0, "B1": 0}, evaluate=False)
    assert levels == {"n1": 0, "n2": 1}


def test_low_group_joined_to_a_high_net_is_high():
    network = domino.devices(domino.parse("A1&B1&EQIN"))
    levels = domino.after(network, {"n1": 0, "n2": 1}, {"EQIN": 0, "A1": 0, "B1": 1}, evaluate=False)
    assert levels == {"n1": 1, "n2": 1}


def test_precharged_node_charges_its_group():
    network = domino.devices(domino.parse("A1&B1&EQIN"))
    levels = domino.after(network, {"n1": 0, "n2": 0}, {"EQIN": 0, "A1": 1, "B1": 0}, evaluate=False)
    assert levels == {"n1": 1, "n2": 0}


@pytest.mark.parametrize("network, tests", [(GT, 10), (EQ, 12)])
def test_keeper_plan_takes_false_vectors(network, tests):
    tree = domino.parse(network)
    plan = domino.keeper_plan(network)
    assert len(plan) == tests
    for test, set_ups in plan:
        assert not domino.value(tree, {**domino.rails(test), "EQIN": 1})
        assert len(set_ups) == 1
        for data in set_ups:
            assert not domino.value(tree, {**domino.rails(data), "EQIN": 1})


# Set-up vector of each GT test vector, enumerated by hand on the network
# (A1 - n1 - B1_N - n2) | (A0 - n3 - B0_N - n4 - (A1 - n5 - B1 | B1_N - n6 - A1_N) - n2),
# then EQIN from n2 to VGND. A test vector joins n1 when A1 is on, n3 when A0
# is on, and n4 when A0 and B0_N are on. A = 00, B = 00 leaves the node high,
# and its B1_N, B0_N and A1_N join n1, n3, n4 and n6 to n2, which EQIN
# grounds. It is the first false vector, so it is taken for every test.
GT_SET_UP = {
    "a00b00": ("a00b00", []),
    "a00b01": ("a00b00", []),
    "a00b10": ("a00b00", []),
    "a00b11": ("a00b00", []),
    "a01b01": ("a00b00", ["n3"]),
    "a01b10": ("a00b00", ["n3", "n4"]),
    "a01b11": ("a00b00", ["n3"]),
    "a10b10": ("a00b00", ["n1"]),
    "a10b11": ("a00b00", ["n1"]),
    "a11b11": ("a00b00", ["n1", "n3"]),
}


def test_gt_set_up_vectors_against_a_hand_enumeration():
    network = domino.devices(domino.parse(GT))
    plan = domino.keeper_plan(GT)
    found = {domino.label(test): (domino.label(set_ups[0]), domino.joined(network, test))
             for test, set_ups in plan}
    assert found == GT_SET_UP


def test_set_up_vector_grounds_the_joined_nets():
    network = domino.devices(domino.parse(GT))
    levels = domino.levels_before(network, [{"A1": 0, "A0": 0, "B1": 0, "B0": 0}])
    assert [net for net, level in levels.items() if level == 0] == ["n1", "n2", "n3", "n4", "n6"]
    assert levels["n5"] == 1


def test_true_vector_leaves_the_joined_nets_charged():
    # A = 11, B = 00 discharges the node and holds n1 and n3 on it through
    # the next precharge (design review, E1)
    network = domino.devices(domino.parse(GT))
    test = {"A1": 1, "A0": 1, "B1": 1, "B0": 1}
    assert not domino.clears(network, [{"A1": 1, "A0": 1, "B1": 0, "B0": 0}], test)
    assert domino.clears(network, [{"A1": 0, "A0": 0, "B1": 0, "B0": 0}], test)


def test_eqout_xnor_pair_needs_a_vector_each_side():
    # no one false vector grounds both branches of the upper xnor pair, so a
    # vector that joins one branch gets the set-up vector of that branch
    network = domino.devices(domino.parse(EQ))
    plan = {domino.label(test): domino.label(set_ups[0]) for test, set_ups in domino.keeper_plan(EQ)}
    assert plan["a00b10"] == "a10b00" and plan["a10b00"] == "a00b10"
    assert not domino.clears(network, [{"A1": 1, "A0": 0, "B1": 0, "B0": 0}],
                             {"A1": 1, "A0": 0, "B1": 0, "B0": 0})


def test_order_with_nets_no_false_vector_grounds_is_refused():
    # with the xnor pair next to the node, A1_N joins n5 to the node at
    # A = 00, and only a vector that makes GT true grounds it
    with pytest.raises(domino.NetworkError, match="no three false vectors"):
        domino.keeper_plan("(A1&B1_N|(A1&B1|A1_N&B1_N)&A0&B0_N)&EQIN")


# ------------------------------------------------------------------------------
# Cell functions
# ------------------------------------------------------------------------------

def test_logic_gives_the_gated_function(tmp_path):
    from prelix import logic
    path = tmp_path / "sizes.toml"
    path.write_text(f'[cell]\nfamily = "domino"\noutput = "GT"\nnetwork = "{GT}"\n')
    cell = logic.cells(path)["cell"]
    assert cell.inputs == ["A1", "A1_N", "A0", "B1", "B1_N", "B0_N", "EQIN", "PRE"]
    state = {**domino.rails({"A1": 1, "A0": 0, "B1": 0, "B0": 0}), "EQIN": 1}
    assert cell.value("GT", {**state, "PRE": 1}) == 1
    assert cell.value("GT", {**state, "PRE": 0}) == 0


@pytest.mark.parametrize("entry", ['output = "GT"\nnetwork = "(A1&EQIN"', 'network = "A1&EQIN"'])
def test_logic_refuses_a_garbled_domino_entry(tmp_path, entry):
    from prelix import logic
    path = tmp_path / "sizes.toml"
    path.write_text(f'[cell]\nfamily = "domino"\n{entry}\n')
    with pytest.raises(logic.LogicError):
        logic.cells(path)
