"""The lines of a bench part run in a thread: held whole, printed in the sequential order"""

from concurrent.futures import ThreadPoolExecutor

from benches.bench import emit, figure, held, held_call, note


def part(count):
    for index in range(count):
        note("part", f"line {index}")
    figure("part_figure", 1.5)
    return count * 2


def test_held_call_collects_its_thread_lines(capsys):
    lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(held_call, lines, part, 3)
        note("main", "first")
        result = running.result()
    assert result == 6
    assert lines == ["part: line 0", "part: line 1", "part: line 2", "part_figure = 1.5"]
    assert capsys.readouterr().out == "main: first\n"


def test_emit_prints_held_lines_in_order(capsys):
    with held([]) as lines:
        note("a", "one")
        figure("b", 2)
    assert capsys.readouterr().out == ""
    emit(lines)
    note("c", "three")
    assert capsys.readouterr().out == "a: one\nb = 2\nc: three\n"


def test_held_ends_after_an_error(capsys):
    try:
        with held([]):
            raise ValueError("stop")
    except ValueError:
        pass
    note("after", "printed")
    assert capsys.readouterr().out == "after: printed\n"


def failing_part():
    note("part", "before the error")
    raise RuntimeError("relock failed")


def test_held_call_keeps_the_lines_before_an_error(capsys):
    lines = []
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(held_call, lines, failing_part)
        try:
            running.result()
        except RuntimeError as error:
            assert str(error) == "relock failed"
        else:
            raise AssertionError("the error was not passed on")
    assert lines == ["part: before the error"]
    assert capsys.readouterr().out == ""
