from uxel import m


def test_run():
    assert m.run("y", check=False)
