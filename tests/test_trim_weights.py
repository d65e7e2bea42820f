import gdstk

from layout import draw, trim_array


def drawn(path, plan):
    kit = draw.Kit(draw.ROOT / "build" / "gds" / "pcells")
    block = draw.Block(kit, "trim_array")
    saved = trim_array.MAP
    trim_array.MAP = plan
    try:
        trim_array.draw(block)
    finally:
        trim_array.MAP = saved
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in block.cell.dependencies(True):
        library.add(cell)
    library.add(block.cell)
    library.write_gds(str(path))
    return path


def test_drawn_array_holds(tmp_path):
    assert trim_array.check(drawn(tmp_path / "a.gds", trim_array.MAP)) == 0


def test_unit_moved_between_bits_fails(tmp_path, capsys):
    plan = [row.replace("F4F43F34F4F", "F4F43F33F4F") for row in trim_array.MAP]
    assert trim_array.check(drawn(tmp_path / "a.gds", plan)) == 1
    assert "b3 9, b4 15" in capsys.readouterr().out


def test_fixed_unit_moved_to_a_bit_fails(tmp_path):
    plan = [row.replace("3F4F212F4F3", "3F4F2124F4F", 1) for row in trim_array.MAP]
    assert plan != trim_array.MAP
    assert trim_array.check(drawn(tmp_path / "a.gds", plan)) == 1
