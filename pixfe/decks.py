"""Lines shared by the pixel decks that the Python runs write: the pixel in its supplies, and the
control lines that set its threshold from its own gain and trip point, as the tot bench does."""

IDLE_THRESHOLD = "pwl(0 {vthr_idle} 1 {vthr_idle})"
ONE_KE = "pwl(0 0 200n 0 201n -32.04m)"


def pixel_lines(threshold=IDLE_THRESHOLD, test=ONE_KE, ground="0", chit_in=None):
    """Supplies through 1 ohm, the threshold and test-pulse sources and the pixel, for pixel_fixture.spice.
    The pixel's VSSA pin goes to ground, which is node 0 (the sensor's and the column's reference)
    unless a run moves it. chit_in (F) overrides the pixel's HIT to IN coupling."""
    coupling = "" if chit_in is None else f" chit_in={chit_in:g}"
    return "\n".join([
        "vdda_source vdda_s 0 {vdd}",
        "rdda vdda_s vdda_bus 1",
        "vddd_source vddd_s 0 {vddd}",
        "rddd vddd_s vddd_bus 1",
        "vssd_source vssd_s 0 0",
        "rssd vssd_s vssd_bus 1",
        f"vthreshold threshold 0 {threshold}",
        f"vtest pulse 0 {test}",
        "xdut in hit trim0 trim1 trim2 trim3 vfbk vthr vbkrum vbpre vcasp vcasn vbota vbgain vbinv vbdac vcasdac",
        f"+ vdda vddd {ground} vssd_bus pixel{coupling}",
    ])


def gain_lines(out="xdut.out", supply="vddd"):
    """A 1 ke- hit with the threshold out of the way: baseline, peak and supply."""
    return [
        "tran 0.1n 700n",
        f"meas tran baseline avg v({out}) from=100n to=195n",
        f"meas tran peak max v({out}) from=200n to=700n",
        f"meas tran supply avg v({supply}) from=100n to=195n",
    ]


def threshold_lines(hit="hit", vthr="vthr", test="vtest", electrons=500):
    """From baseline, peak and supply: the gain, the trip point with VTHR falling and no charge,
    and the vector level, which lies the given charge above the trip point."""
    return [
        "let gain = (peak - baseline) / 1000",
        "let half = supply / 2",
        "let high = baseline + 0.06",
        "let low = baseline - 0.06",
        "set gain = $&gain",
        "set half = $&half",
        "set high = $&high",
        "set low = $&low",
        "",
        "* trip point with VTHR falling, no charge",
        f"alter @{test}[pwl] = [ 0 0 1 0 ]",
        "alter @vthreshold[pwl] = [ 0 $high 200n $high 2.6u $low ]",
        "tran 0.5n 2.6u 0 5n",
        f"meas tran trip_time when v({hit})=$half rise=1",
        f"meas tran trip find v({vthr}) at=trip_time",
        f"let level = trip + {electrons} * $gain",
    ]
