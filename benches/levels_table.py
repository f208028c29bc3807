"""Tabulate the levels bench over corners and crossings as reStructuredText.

Reads the run.log that `signoff sim ... levels` leaves for each case and writes
one column per case. A case without its log, or a level missing or garbled in
a log, stops the table with an error: no cell is left blank.
"""
import argparse
import glob
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, case_folders, read_figures, single  # noqa: E402

# Level names in the order of the signal path, with what each one is.
LEVELS = [
    ("vref_v", "VREF, preamp reference after its filter"),
    ("vrefb_v", "VREFB, buffered reference for the VWEAK replica"),
    ("vx_v", "VX, gain-stage reference"),
    ("vshape_v", "VSHAPE, shaper rest level"),
    ("voref_v", "VOREF, output reference"),
    ("vweak_v", "VWEAK, replica gate"),
    ("gn_v", "GN, feedback gate NMOS between events"),
    ("preamp_in_v", "preamp input IN"),
    ("preamp_first_v", "preamp first stage"),
    ("preamp_out_v", "preamp output"),
    ("gain_out_v", "gain-stage output"),
    ("shaper_mid_v", "shaper, first biquad"),
    ("shaper_out_v", "shaper output"),
    ("follower_v", "peak-detector follower"),
    ("held_v", "held sample"),
    ("base_v", "baseline sample"),
    ("out_v", "OUT"),
    ("outref_v", "OUTREF"),
    ("gate_current_pa", "DC current through the feedback gate, OUT into IN (pA)"),
    ("i0_pa", "I0, current of one replica finger (pA)"),
    ("preamp_tail_v", "preamp tail, headroom to VDD"),
    ("preamp_fold_a_v", "preamp folding node A"),
    ("preamp_fold_b_v", "preamp folding node B"),
    ("preamp_tail_margin_v", "preamp tail, saturation margin"),
    ("preamp_sink_a_margin_v", "preamp sink A, saturation margin"),
    ("preamp_sink_b_margin_v", "preamp sink B, saturation margin"),
    ("preamp_cascode_a_margin_v", "preamp NMOS cascode A, saturation margin"),
    ("preamp_cascode_b_margin_v", "preamp NMOS cascode B, saturation margin"),
    ("preamp_cascode_b2_margin_v", "preamp second NMOS cascode B, saturation margin"),
    ("preamp_load_a_margin_v", "preamp PMOS mirror A, saturation margin"),
    ("preamp_load_b_margin_v", "preamp PMOS mirror B, saturation margin"),
    ("preamp_load_cascode_a_margin_v", "preamp PMOS cascode A, saturation margin"),
    ("preamp_load_cascode_b_margin_v", "preamp PMOS cascode B, saturation margin"),
    ("preamp_drive_margin_v", "preamp output NMOS, saturation margin"),
    ("preamp_source_margin_v", "preamp output PMOS source, saturation margin"),
    ("preamp_replica_margin_v", "VWEAK replica, saturation margin"),
    ("preamp_vweak_follower_margin_v", "VWEAK follower, saturation margin"),
    ("preamp_vweak_sink_margin_v", "VWEAK follower sink, saturation margin"),
    ("preamp_gn_follower_margin_v", "GN follower, saturation margin"),
    ("preamp_gn_sink_margin_v", "GN follower sink, saturation margin"),
    ("bias_level_sink_margin_v", "bias level sink, saturation margin"),
    ("bias_master_margin_v", "bias level master, saturation margin"),
    ("bias_master_cascode_margin_v", "bias level master cascode, saturation margin"),
    ("bias_ptat_sink_margin_v", "bias PTAT sink, saturation margin"),
    ("peak_follower_margin_v", "peak-detector follower, saturation margin"),
    ("peak_sink_margin_v", "peak-detector follower sink, saturation margin"),
    ("gain_tail_v", "gain-stage tail, headroom to VDD"),
    ("shaper_low_tail_v", "shaper first OTA tail"),
    ("shaper_high_tail_v", "shaper second OTA tail"),
    ("diffamp_tail_v", "difference-amplifier tail"),
    ("outref_tail_v", "OUTREF amplifier tail"),
]


def read_case(folder):
    logs = glob.glob(os.path.join(folder, "spec", "levels", "*", "run.log"))
    if len(logs) != 1:
        raise MeasureError(f"expected one levels run.log under {folder}, found {len(logs)}")
    values = {}
    for name, _ in LEVELS:
        values[name] = single(read_figures(logs[0], name), name)
    return values


def table(cases):
    """cases: list of (heading, values). Returns the list-table as text."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Level (V unless stated)")
    for heading, _ in cases:
        lines.append(f"     - {heading}")
    for name, about in LEVELS:
        lines.append(f"   * - {about}")
        for _, values in cases:
            lines.append(f"     - {values[name]:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="+", help="HEADING=FOLDER, one per corner or crossing")
    args = parser.parse_args(argv)
    try:
        cases = []
        for heading, folder in case_folders(args.cases):
            print(f"levels_table: reading {heading} from {folder}", file=sys.stderr)
            cases.append((heading, read_case(folder)))
        sys.stdout.write(table(cases))
    except MeasureError as error:
        print(f"levels_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
