# ------------------------------------------------------------------------------
# test_domino.py     Network expressions and switch-level vectors
# ------------------------------------------------------------------------------

import pytest

from prelix import domino

GT = "EQIN&(A1&B1_N|A0&B0_N&(A1&B1|B1_N&A1_N))"
EQ = "EQIN&(A1&B1|A1_N&B1_N)&(A0&B0|A0_N&B0_N)"


# ------------------------------------------------------------------------------
# Expressions
# ------------------------------------------------------------------------------

def test_parse_and_text_round_trip():
    for network in (GT, EQ):
        assert domino.text(domino.parse(network)) == network


@pytest.mark.parametrize("network", ["EQIN&(A1|B1", "EQIN&&A1", "EQIN&A1)", "EQIN&A1+B1", "", "EQIN&|A1"])
def test_garbled_expression_fails(network):
    with pytest.raises(domino.NetworkError):
        domino.parse(network)


def test_value_needs_every_pin():
    with pytest.raises(domino.NetworkError, match="no value for pin"):
        domino.value(domino.parse("EQIN&A1"), {"EQIN": 1})


@pytest.mark.parametrize("network", ["A1&EQIN", "EQIN|A1", "EQIN&A1&EQIN", "A1"])
def test_eqin_only_on_top(network):
    with pytest.raises(domino.NetworkError):
        domino.devices(domino.parse(network))


def test_extra_pin_fails():
    with pytest.raises(domino.NetworkError, match="dual-rail"):
        domino.cell_pins("EQIN&A1&C")


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def test_devices_of_gt_from_node_to_ground():
    found = [(device.name, device.pin, device.upper, device.lower)
             for device in domino.devices(domino.parse(GT))]
    assert found == [
        ("mneqin_1", "EQIN", "x", "n1"),
        ("mna1_1", "A1", "n1", "n2"),
        ("mnb1_n_1", "B1_N", "n2", "VGND"),
        ("mna0_1", "A0", "n1", "n3"),
        ("mnb0_n_1", "B0_N", "n3", "n4"),
        ("mna1_2", "A1", "n4", "n5"),
        ("mnb1_1", "B1", "n5", "VGND"),
        ("mnb1_n_2", "B1_N", "n4", "n6"),
        ("mna1_n_1", "A1_N", "n6", "VGND"),
    ]


def test_longest_stack_is_five():
    assert domino.longest_stack(domino.parse(GT)) == 5
    assert domino.longest_stack(domino.parse(EQ)) == 5


def test_orders_keep_eqin_on_top_and_the_function():
    tree = domino.parse(GT)
    orders = list(domino.orders(tree))
    assert len(orders) == 48
    for order in orders:
        assert domino.devices(order)[0].pin == "EQIN"
        for data in domino.data_vectors():
            state = {**domino.rails(data), "EQIN": 1}
            assert domino.value(order, state) == domino.value(tree, state)


# ------------------------------------------------------------------------------
# Switch level
# ------------------------------------------------------------------------------

def test_connected_nets_by_hand():
    # A = 01, B = 10: EQIN, A0 and B0_N join n1, n3 and n4; B1_N is off, so
    # n6 stays with VGND through A1_N
    network = domino.devices(domino.parse(GT))
    state = {**domino.rails({"A1": 0, "A0": 1, "B1": 1, "B0": 0}), "EQIN": 1}
    assert domino.connected(network, state) == ["n1", "n3", "n4"]


def test_grounded_group_is_low_and_floating_group_keeps_its_level():
    network = domino.devices(domino.parse("EQIN&A1&B1"))
    levels = domino.after(network, {"n1": 1, "n2": 1}, {"EQIN": 0, "A1": 0, "B1": 1}, evaluate=False)
    assert levels == {"n1": 1, "n2": 0}
    levels = domino.after(network, {"n1": 0, "n2": 0}, {"EQIN": 0, "A1": 1, "B1": 0}, evaluate=False)
    assert levels == {"n1": 0, "n2": 0}


def test_low_group_joined_to_a_high_net_is_high():
    network = domino.devices(domino.parse("EQIN&A1&B1"))
    levels = domino.after(network, {"n1": 0, "n2": 1}, {"EQIN": 0, "A1": 1, "B1": 0}, evaluate=False)
    assert levels == {"n1": 1, "n2": 1}


def test_precharged_node_charges_its_group():
    network = domino.devices(domino.parse("EQIN&A1&B1"))
    levels = domino.after(network, {"n1": 0, "n2": 0}, {"EQIN": 1, "A1": 0, "B1": 0}, evaluate=False)
    assert levels == {"n1": 1, "n2": 0}


@pytest.mark.parametrize("network, tests, most", [(GT, 10, 1), (EQ, 12, 2)])
def test_keeper_plan(network, tests, most):
    tree = domino.parse(network)
    plan = domino.keeper_plan(network)
    assert len(plan) == tests
    for test, discharges in plan:
        assert not domino.value(tree, {**domino.rails(test), "EQIN": 1})
        assert 1 <= len(discharges) <= most
        for data in discharges:
            assert domino.value(tree, {**domino.rails(data), "EQIN": 1})


def test_one_discharge_cannot_clear_both_xnor_branches():
    # no single EQOUT-true vector clears every order (design review, R5)
    tree = domino.parse(EQ)
    true = [data for data in domino.data_vectors() if domino.value(tree, {**domino.rails(data), "EQIN": 1})]
    test = {"A1": 1, "A0": 0, "B1": 0, "B0": 0}
    state = {**domino.rails(test), "EQIN": 1}
    networks = [domino.devices(order) for order in domino.orders(tree)]
    for data in true:
        assert not all(domino._clears(network, [data], test, domino.connected(network, state))
                       for network in networks)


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


@pytest.mark.parametrize("entry", ['output = "GT"\nnetwork = "EQIN&(A1"', 'network = "EQIN&A1"'])
def test_logic_refuses_a_garbled_domino_entry(tmp_path, entry):
    from prelix import logic
    path = tmp_path / "sizes.toml"
    path.write_text(f'[cell]\nfamily = "domino"\n{entry}\n')
    with pytest.raises(logic.LogicError):
        logic.cells(path)
