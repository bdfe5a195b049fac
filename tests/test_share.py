import threading

from lastide import spice


def test_running_counts_ngspice_only(tmp_path):
    for pid, name in ((10, "ngspice"), (11, "python3"), (12, "ngspice")):
        (tmp_path / str(pid)).mkdir()
        (tmp_path / str(pid) / "comm").write_text(name + "\n")
    (tmp_path / "self").mkdir()
    (tmp_path / "13").mkdir()
    assert spice.running(tmp_path) == 2


def test_first_run_starts_on_a_full_machine():
    share = spice.Share(cores=2, busy=lambda: 9)
    with share:
        assert share.own == 1
    assert share.own == 0


def test_second_run_waits_for_a_free_core():
    load = {"busy": 2}
    share = spice.Share(cores=2, busy=lambda: load["busy"])
    entered = threading.Event()

    def second():
        with share:
            entered.set()

    with share:
        worker = threading.Thread(target=second)
        worker.start()
        assert not entered.wait(0.3)
        load["busy"] = 1
        with share.ready:
            share.ready.notify_all()
        assert entered.wait(5)
    worker.join(5)
    assert share.own == 0


def test_second_run_starts_on_an_idle_machine():
    share = spice.Share(cores=4, busy=lambda: 1)
    with share:
        with share:
            assert share.own == 2
