"""Writes 6_corners.rpt beside it: a known corners report in the format of flow/corners.tcl (report_checks paths,
shortened to their first clock line, one marker line a section), for tests/test_flow.py. Known figures: worst setup
0.2421 ns (slow), worst hold 0.0928 ns (fast). Written by the project; run `python3 make_corners.py` in this folder.
"""


def path(start, end, group, ptype, corner, slack):
    st = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: {start}
            (rising edge-triggered flip-flop clocked by div_clk)
Endpoint: {end}
          (rising edge-triggered flip-flop clocked by div_clk)
Path Group: {group}
Path Type: {ptype}
Corner: {corner}

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.0000   clock div_clk (rise edge)
   0.4828    0.4828 ^ {start}/CLK (sky130_fd_sc_hd__dfrtp_1)
             2.8589   data arrival time

             4.0542   data required time
-------------------------------------------------------------
             4.0542   data required time
            -2.8589   data arrival time
-------------------------------------------------------------
{slack:13.4f}   slack ({st})


"""


def main():
    out = "== corner slow setup\n"
    out += path("u_smp.u_drst.q$_DFF_PN0_", "u_smp.cnt[3]$_DFFE_PN0P_", "asynchronous", "max", "slow", 1.1953)
    out += path("u_smp.cnt[0]$_DFFE_PN0P_", "u_smp.cnt[3]$_DFFE_PN0P_", "div_clk", "max", "slow", 0.2421)
    out += "== corner slow hold\n"
    out += path("u_smp.u_wsync.meta$_DFF_PN0_", "u_smp.u_wsync.q$_DFF_PN0_", "div_clk", "min", "slow", 0.2820)
    out += "== corner fast setup\n"
    out += path("u_smp.cnt[0]$_DFFE_PN0P_", "u_smp.cnt[6]$_DFFE_PN0P_", "div_clk", "max", "fast", 2.0200)
    out += "== corner fast hold\n"
    out += path("u_smp.u_drst.q$_DFF_PN0_", "u_smp.w_q$_DFF_PN0_", "asynchronous", "min", "fast", 0.0928)
    out += path("u_smp.u_bsync.meta$_DFF_PN0_", "u_smp.u_bsync.q$_DFF_PN0_", "clk_ref", "min", "fast", 0.1575)
    out += "== end\n"
    with open("6_corners.rpt", "w") as fh:
        fh.write(out)


if __name__ == "__main__":
    main()
