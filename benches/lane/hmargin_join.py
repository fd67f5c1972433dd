#!/usr/bin/env python3
"""The horizontal margin scan: the model's bathtub beside the transistor lane's code scan.

  hmargin_join.py --model MODEL.txt --model-scan SCAN.csv --lane-scan LANE.csv
                  [--csv OUT.csv] OFFSET ...

MODEL.txt is `obrix-model run` output (its code_data: the trained data code, and hmargin_codes);
SCAN.csv its --scan (code_offset,log10_ber); LANE.csv benches/lane/code_scan.sh's scan.csv
(code,prbs_errors,prbs_bits,eye_height_mv,eye_width_ui,cpu_s_per_bit,note; prbs_errors
'failed' where a run failed). Each OFFSET is a code offset from the trained code; its lane
row is the one at code (code_data + OFFSET) mod 64. Prints one row an offset (offset, code,
model log10 BER estimate, model pass at 1e-12, lane data bits wrong / compared) and writes
them to OUT.csv, then, as "name = number":
  lane_clean_lo_offset, lane_clean_hi_offset   the least and greatest offsets of the run of
      scanned offsets about 0 that have no error (0 included; offsets between them that were
      not scanned are not known)
  lane_clean_span_codes                        hi - lo (a lower bound on the lane's error-free
      span: the next scanned offsets out have errors, or were not scanned)
  lane_err_lo_offset, lane_err_hi_offset       the scanned offsets next outside that run, where
      they have errors (a run that failed counts as errors); not printed where none was
      scanned
  model_clean_lo_offset, model_clean_hi_offset  the same run in the model's scan (estimate at
      or below 1e-12), over every offset -32..31
The lane's span is not printed (a note says why) when offset 0 was not scanned or has errors.
A missing file, a missing column or field, a row that does not parse, an offset without a
lane or model row, or an offset given twice exits 2 with a message and prints nothing.
"""
import argparse
import csv
import sys

PASS_LOG10 = -12.0


class Bad(Exception):
    pass


def read_model(path):
    vals = {}
    try:
        with open(path) as f:
            for line in f:
                p = line.split()
                if len(p) == 3 and p[1] == "=":
                    if p[0] in vals:
                        raise Bad("%s: %s given twice" % (path, p[0]))
                    vals[p[0]] = p[2]
    except OSError as e:
        raise Bad("%s: %s" % (path, e.strerror))
    if "code_data" not in vals:
        raise Bad("%s: no code_data" % path)
    try:
        code = int(vals["code_data"])
    except ValueError:
        raise Bad("%s: code_data '%s' is not an integer" % (path, vals["code_data"]))
    if not 0 <= code < 64:
        raise Bad("%s: code_data %d outside 0..63" % (path, code))
    return code


def read_csv(path, need):
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise Bad("%s: %s" % (path, e.strerror))
    if not rows:
        raise Bad("%s: no rows" % path)
    missing = [c for c in need if c not in rows[0]]
    if missing:
        raise Bad("%s: no column %s" % (path, ", ".join(missing)))
    return rows


def read_model_scan(path):
    scan = {}
    for r in read_csv(path, ["code_offset", "log10_ber"]):
        try:
            o, v = int(r["code_offset"]), float(r["log10_ber"])
        except (TypeError, ValueError):
            raise Bad("%s: row %s does not parse" % (path, r))
        if o in scan:
            raise Bad("%s: offset %d twice" % (path, o))
        scan[o] = v
    if sorted(scan) != list(range(-32, 32)):
        raise Bad("%s: the offsets are not -32..31 once each" % path)
    return scan


def read_lane_scan(path):
    lane = {}
    for r in read_csv(path, ["code", "prbs_errors", "prbs_bits"]):
        try:
            c = int(r["code"])
            if r["prbs_errors"] == "failed":
                e, b = None, None
            else:
                e, b = int(r["prbs_errors"]), int(r["prbs_bits"])
        except (TypeError, ValueError):
            raise Bad("%s: row %s does not parse" % (path, r))
        if c in lane:
            raise Bad("%s: code %d twice" % (path, c))
        lane[c] = (e, b, (r.get("note") or "").strip())
    return lane


def clean_run(passes):
    """passes: {offset: bool}. The run of consecutive scanned offsets about 0 that pass, and
    the scanned offsets just outside it (None where the scan ends there). None if 0 fails or
    was not scanned."""
    if not passes.get(0, False):
        return None
    offs = sorted(passes)
    i = offs.index(0)
    lo = hi = i
    while lo > 0 and passes[offs[lo - 1]]:
        lo -= 1
    while hi < len(offs) - 1 and passes[offs[hi + 1]]:
        hi += 1
    return (offs[lo], offs[hi], offs[lo - 1] if lo > 0 else None,
            offs[hi + 1] if hi < len(offs) - 1 else None)


def model_run(scan):
    """The model's run about 0 over its contiguous offsets -32..31."""
    passes = {o: v <= PASS_LOG10 for o, v in scan.items()}
    return clean_run(passes)


def join(code, scan, lane, offsets):
    if len(set(offsets)) != len(offsets):
        raise Bad("an offset is given twice")
    rows = []
    for o in offsets:
        c = (code + o) % 64
        if o not in scan:
            raise Bad("no model row at offset %d" % o)
        if c not in lane:
            raise Bad("no lane row at code %d (offset %d)" % (c, o))
        e, b, note = lane[c]
        rows.append({"offset": o, "code": c, "model_log10_ber": scan[o],
                     "model_pass": int(scan[o] <= PASS_LOG10),
                     "lane_errors": "failed" if e is None else e,
                     "lane_bits": "" if b is None else b, "lane_note": note})
    return rows


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", required=True)
    ap.add_argument("--model-scan", required=True)
    ap.add_argument("--lane-scan", required=True)
    ap.add_argument("--csv")
    ap.add_argument("offsets", nargs="+", type=int)
    a = ap.parse_args(argv)
    try:
        code = read_model(a.model)
        scan = read_model_scan(a.model_scan)
        lane = read_lane_scan(a.lane_scan)
        rows = join(code, scan, lane, a.offsets)
    except Bad as e:
        print("hmargin_join: %s" % e, file=sys.stderr)
        return 2
    cols = ["offset", "code", "model_log10_ber", "model_pass", "lane_errors", "lane_bits", "lane_note"]
    if a.csv:
        with open(a.csv, "w", newline="") as f:
            f.write("# generated by benches/lane/hmargin_join.py (make hmargin-lane): the model's "
                    "estimate (%s) beside the transistor lane's scan (%s); trained data code %d\n"
                    % (a.model_scan, a.lane_scan, code))
            w = csv.DictWriter(f, fieldnames=cols)
            w.writeheader()
            w.writerows(rows)
    print("# trained data code %d; offsets from it (1 code = 1/32 UI)" % code)
    print("offset code model_log10_ber model_pass lane_errors/lane_bits")
    for r in sorted(rows, key=lambda r: r["offset"]):
        print("%+d %d %.3g %d %s/%s%s" % (r["offset"], r["code"], r["model_log10_ber"], r["model_pass"],
                                         r["lane_errors"], r["lane_bits"],
                                         (" (" + r["lane_note"] + ")") if r["lane_note"] else ""))
    lane_pass = {r["offset"]: r["lane_errors"] == 0 for r in rows}
    run = clean_run(lane_pass)
    if run is None:
        print("note: offset 0 was not scanned on the lane or has errors: no lane span")
    else:
        lo, hi, elo, ehi = run
        print("lane_clean_lo_offset = %d" % lo)
        print("lane_clean_hi_offset = %d" % hi)
        print("lane_clean_span_codes = %d" % (hi - lo))
        if elo is not None:
            print("lane_err_lo_offset = %d" % elo)
        if ehi is not None:
            print("lane_err_hi_offset = %d" % ehi)
    m = model_run(scan)
    if m is None:
        print("note: the model's estimate fails at offset 0: no model span")
    else:
        print("model_clean_lo_offset = %d" % m[0])
        print("model_clean_hi_offset = %d" % m[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
