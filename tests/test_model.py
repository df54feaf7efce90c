import pytest

import model

DESIGN = {"alpha_a": 1.01, "alpha_b": 0.99, "alpha_5": 0.52, "alpha_6": 0.49,
          "beta_a": 0.95, "beta_b": 1.02}


def core_response(gains):
    """outa, outb and the second group's supply current per unit pushed into each diode node."""
    total = 1 + gains["beta_a"] + gains["beta_b"]
    side_a = (gains["alpha_a"] - gains["beta_a"] * gains["alpha_5"],
              -gains["beta_b"] * gains["alpha_5"], gains["alpha_5"] * total)
    side_b = (-gains["beta_a"] * gains["alpha_6"],
              gains["alpha_b"] - gains["beta_b"] * gains["alpha_6"], gains["alpha_6"] * total)
    return side_a, side_b


def core_log(weights, pole=70e6, second=6.5e6, segment_poles=(None,) * 5):
    """Core readings of a second group with one pole and segments with their own poles."""
    late = 1 / (1 + 1j * model.FREQUENCY / second)
    lines = ["Note: Starting dynamic gmin stepping"]
    for code in model.SEGMENT_CODES:
        gains = dict(DESIGN)
        trimmed = gains["beta_a"]
        for bit, weight in enumerate(weights):
            if code >> bit & 1:
                own = 1 if segment_poles[bit] is None else 1 / (1 + 1j * model.FREQUENCY / segment_poles[bit])
                trimmed += model.LSB * weight * own
        gains["beta_a"] = trimmed * late
        gains["beta_b"] = gains["beta_b"] * late
        diode = 1 / (1 + 1j * model.FREQUENCY / pole)
        side_a, side_b = ([value * diode for value in side] for side in core_response(gains))
        for label, side in (("a", side_a), ("b", side_b)):
            numbers = " ".join(f"{complex(value).real:.15e} {complex(value).imag:.15e}" for value in side)
            lines.append(f"side {label} {code} {numbers}")
    lines.append(f"pole {pole:.6e}")
    lines.append(f"second pole {second:.6e}")
    return "\n".join(lines)


def gains_log(source, common):
    lines = []
    for code in model.CODES:
        lines.append(f"{source} differential {code} 1.0 -0.002")
        lines.append(f"{source} common {code} {common(code):.9e} 0.0")
    return "\n".join(lines)


def test_mirror_gains_recovered():
    side_a, side_b = core_response(DESIGN)
    gains = model.mirror_gains(side_a, side_b)
    for name, value in DESIGN.items():
        assert gains[name] == pytest.approx(value, rel=1e-9)


def test_mirror_gains_keep_the_common_mode_gain():
    side_a, side_b = core_response(DESIGN)
    gains = model.mirror_gains(side_a, side_b)
    common = (gains["alpha_a"] - gains["alpha_b"]
              - (gains["beta_a"] - gains["beta_b"]) * (gains["alpha_5"] + gains["alpha_6"]))
    assert common == pytest.approx(side_a[0] + side_b[0] - side_a[1] - side_b[1], rel=1e-9)
    assert common == pytest.approx(0.02 + 0.07 * 1.01, rel=1e-9)


def test_core_weights_and_pole():
    weights = (1.1, 1.9, 4.2, 8.0, 15.5)
    card = model.read_core(core_log(weights))
    for bit, weight in enumerate(weights):
        assert card[f"weight_{bit}"] == pytest.approx(weight, rel=1e-5)
    assert card["beta_a"] == pytest.approx(0.95, rel=1e-9)
    assert card["diode_pole"] == pytest.approx(70e6)
    assert card["second_pole"] == pytest.approx(6.5e6)
    for bit in range(5):
        assert card[f"segment_pole_{bit}"] == model.NO_POLE


def test_core_segment_poles():
    weights = (1.1, 1.9, 4.2, 8.0, 15.5)
    poles = (1.5e6, 3e6, None, 20e6, None)
    card = model.read_core(core_log(weights, segment_poles=poles))
    for bit, (weight, pole) in enumerate(zip(weights, poles)):
        assert card[f"weight_{bit}"] == pytest.approx(weight, rel=1e-5)
        if pole is None:
            assert card[f"segment_pole_{bit}"] == model.NO_POLE
        else:
            assert card[f"segment_pole_{bit}"] == pytest.approx(pole, rel=1e-5)


def test_core_missing_code_fails():
    log = "\n".join(line for line in core_log((1, 2, 4, 8, 16)).splitlines() if not line.startswith("side b 8 "))
    with pytest.raises(ValueError, match="code 8"):
        model.read_core(log)


def test_core_garbled_line_fails():
    log = core_log((1, 2, 4, 8, 16)).replace("side a 4 ", "side a 4 x", 1)
    with pytest.raises(ValueError):
        model.read_core(log)


def test_core_missing_pole_fails():
    log = "\n".join(line for line in core_log((1, 2, 4, 8, 16)).splitlines() if not line.startswith("pole"))
    with pytest.raises(ValueError, match="pole"):
        model.read_core(log)


def test_input_stage_reading():
    log = "\n".join(["rest -6.25e-05 -6.3e-05 0.7 0.71", "gain 0.9999 -0.001 0.9998 -0.001",
                     "impedance 47.5 3.0", "pole 1.2e8", "capacitance 4.9e-14"])
    inputs = model.read_input(log)
    assert inputs["bias_a"] == pytest.approx(62.5e-6)
    assert inputs["bias_b"] == pytest.approx(63e-6)
    assert inputs["input_resistance"] == pytest.approx(47.5)
    assert inputs["input_inductance"] == pytest.approx(3.0 / (2 * 3.141592653589793 * 1e6))
    assert inputs["input_voltage"] == pytest.approx(0.705)
    assert inputs["load"] == pytest.approx(49e-15)


def test_input_stage_reversed_current_fails():
    log = "\n".join(["rest 6.25e-05 6.3e-05 0.7 0.71", "gain 0.9999 -0.001 0.9998 -0.001",
                     "impedance 47.5 3.0", "pole 1.2e8", "capacitance 4.9e-14"])
    with pytest.raises(ValueError, match="not positive"):
        model.read_input(log)


def test_cm_error_known_answer():
    transistors = model.read_gains(gains_log("transistors", lambda code: (16 - code) / 256), "transistors")
    shifted = model.read_gains(gains_log("model", lambda code: (16 - code) / 256 + (0.004 if code == 9 else 0)),
                               "model")
    errors = model.cm_errors(shifted, transistors)
    code, error = model.worst(errors)
    assert code == 9
    assert error == pytest.approx(0.4 / abs(complex(1.0, -0.002)), rel=1e-6)


def test_cm_error_sign_of_the_difference_counts():
    transistors = model.read_gains(gains_log("transistors", lambda code: 0.01), "transistors")
    reversed_sign = model.read_gains(gains_log("model", lambda code: -0.01), "model")
    assert model.worst(model.cm_errors(reversed_sign, transistors))[1] == pytest.approx(2.0, rel=1e-3)


def test_worst_in_both_orders():
    assert model.worst({0: 0.05, 1: 0.12, 2: 0.07}) == (1, 0.12)
    assert model.worst({0: 0.12, 1: 0.05, 2: 0.07}) == (0, 0.12)


def test_reversed_differential_gain_fails():
    transistors = model.read_gains(gains_log("transistors", lambda code: 0.0).replace(
        "differential 5 1.0", "differential 5 -1.0"), "transistors")
    same = model.read_gains(gains_log("model", lambda code: 0.0), "model")
    with pytest.raises(ValueError, match="not positive"):
        model.cm_errors(same, transistors)


def test_gains_missing_code_fails():
    log = "\n".join(line for line in gains_log("model", lambda code: 0.0).splitlines()
                    if line != "model common 31 0.000000000e+00 0.0")
    with pytest.raises(ValueError, match="code 31"):
        model.read_gains(log, "model")


def test_gains_garbled_line_fails():
    log = gains_log("model", lambda code: 0.0).replace("model common 3 ", "model common 3 nan ")
    with pytest.raises(ValueError, match="unreadable"):
        model.read_gains(log, "model")


def design_card(**changes):
    values = {"bias_a": 62.5e-6, "bias_b": 62.5e-6, "gain_a": 1.0, "gain_b": 1.0,
              "input_pole": 400e6, "diode_pole": 60e6, "second_pole": 5e6, "input_resistance": 10.0, "input_inductance": 7.5e-6,
              "input_voltage": 0.8, "alpha_a": 1.0, "alpha_b": 1.0, "alpha_5": 0.5,
              "alpha_6": 0.5, "beta_a": 240 / 256, "beta_b": 1.0}
    values.update({f"weight_{bit}": 2.0 ** bit for bit in range(5)})
    values.update({f"segment_pole_{bit}": 1e12 for bit in range(5)})
    values.update(changes)
    return model.card_text([values, values])


def test_model_known_answer(tmp_path):
    card = tmp_path / "loumir.card"
    card.write_text(design_card(alpha_a=1.01))
    gains = model.read_gains(model.simulate_model(tmp_path, card, 0), "model")
    assert gains[("differential", 16)].real == pytest.approx(1.005, rel=1e-3)
    assert gains[("common", 16)].real == pytest.approx(0.01, rel=2e-3)
    assert gains[("common", 0)].real == pytest.approx(0.01 + 16 / 256, rel=2e-3)
    assert gains[("common", 31)].real == pytest.approx(0.01 - 15 / 256, rel=2e-3)


def test_model_card_missing_parameter_fails(tmp_path):
    card = tmp_path / "loumir.card"
    card.write_text("".join(line + "\n" for line in design_card().splitlines() if not line.startswith("beta_b")))
    with pytest.raises(RuntimeError, match="model run failed"):
        model.simulate_model(tmp_path, card, 0)


def test_model_card_garbled_fails(tmp_path):
    card = tmp_path / "loumir.card"
    card.write_text(design_card().replace("alpha_6 ", "alpha_6 x", 1))
    with pytest.raises(RuntimeError, match="model run failed"):
        model.simulate_model(tmp_path, card, 0)
