import pytest

from flow import band_select
from flow.band_select import ReportError

RULE = "=" * 74
DASHES = "-" * 74


def final_report(worst="3.03", hold_slacks=("0.08", "0.15")):
    paths = "\n".join(f"Startpoint: a\nEndpoint: b\n                                  {slack}   slack "
                      f"({'VIOLATED' if slack.startswith('-') else 'MET'})\n" for slack in hold_slacks)
    return "\n".join([
        RULE, "finish report_tns", DASHES, "tns max 0.00", "",
        RULE, "finish report_worst_slack", DASHES, f"worst slack max {worst}", "",
        RULE, "finish report_checks -path_delay min", DASHES, paths,
        RULE, "finish report_checks -path_delay max", DASHES,
        "                                  -9.99   slack (VIOLATED)", "",
        RULE, "finish report_checks -path_delay min reg to reg", DASHES,
        "                                  -7.77   slack (VIOLATED)", "",
    ])


DRC_ENTRY = "  violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"


# ROUTE VIOLATIONS
def test_violations_are_counted_from_the_report():
    log = "[INFO DRT-0199]   Number of violations = 5.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert band_select.route_violations(DRC_ENTRY * 2, log) == 2


def test_a_clean_route_gives_zero():
    assert band_select.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_a_log_without_a_count_fails():
    with pytest.raises(ReportError):
        band_select.route_violations("", "detailed_route finished\n")


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ReportError):
        band_select.route_violations("", "[INFO DRT-0199]   Number of violations = 3.\n")


# SLACK
def test_setup_slack_keeps_its_sign():
    assert band_select.setup_slack(final_report(worst="3.03")) == pytest.approx(3.03)
    assert band_select.setup_slack(final_report(worst="-0.42")) == pytest.approx(-0.42)


def test_hold_slack_is_the_worst_path_in_either_order():
    assert band_select.hold_slack(final_report(hold_slacks=("0.08", "0.15"))) == pytest.approx(0.08)
    assert band_select.hold_slack(final_report(hold_slacks=("0.15", "0.08"))) == pytest.approx(0.08)
    assert band_select.hold_slack(final_report(hold_slacks=("0.30", "-0.02"))) == pytest.approx(-0.02)


def test_hold_slack_ignores_the_other_sections():
    # the max and reg-to-reg sections hold larger negative slacks that must not be read as hold
    assert band_select.hold_slack(final_report(hold_slacks=("0.20",))) == pytest.approx(0.20)


def test_a_missing_section_fails():
    report = final_report().replace("finish report_worst_slack", "finish report_wns")
    with pytest.raises(ReportError):
        band_select.setup_slack(report)
    with pytest.raises(ReportError):
        band_select.hold_slack(final_report(hold_slacks=()))


def test_a_garbled_slack_fails():
    with pytest.raises(ReportError):
        band_select.setup_slack(final_report(worst="3.o3"))
    with pytest.raises(ReportError):
        band_select.hold_slack(final_report(hold_slacks=("0.08", "O.15")))
