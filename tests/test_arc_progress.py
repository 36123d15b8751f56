import json

from pincouple.timing import bench as benches


def made_up_run(progress, decks):
    tally = progress.tally({"decks": 0, "instances": 0, "ngspice_cpu_s": 0.0})
    for _ in range(decks):
        tally["decks"] += 1
        tally["instances"] += 19
        tally["ngspice_cpu_s"] = round(tally["ngspice_cpu_s"] + 2.75, 3)
        progress.deck_counted()
    return tally


def test_one_line_every_fifty_decks(capsys):
    progress = benches.Progress("clkinv_8 extracted arcs", (52, 52))
    made_up_run(progress, 120)
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "clkinv_8 extracted arcs: 50 decks (52 planned for the first pass), 950 points, ngspice CPU 137.5 s",
        "clkinv_8 extracted arcs: 100 decks (52 planned for the first pass), 1,900 points, ngspice CPU 275.0 s",
    ]


def test_counts_add_over_the_tallies_of_a_cell(capsys):
    progress = benches.Progress("sdfrtp_1 plain arcs")
    made_up_run(progress, 30)
    made_up_run(progress, 30)
    assert capsys.readouterr().out.splitlines() == ["sdfrtp_1 plain arcs: 50 decks, 950 points, ngspice CPU 137.5 s"]


def test_a_range_of_plans_and_a_silent_plain_tally(capsys):
    progress = benches.Progress("mux4_2 plain arcs", (79, 359))
    tally = made_up_run(progress, 50)
    assert capsys.readouterr().out == ("mux4_2 plain arcs: 50 decks (79 to 359 planned for the first pass), "
                                       "950 points, ngspice CPU 137.5 s\n")

    # the arcs JSON holds the tally as a plain dict would be written
    assert json.dumps(tally) == json.dumps(dict(tally))
    benches.deck_counted(dict(tally))
    assert capsys.readouterr().out == ""
