"""at_dffr_1: rising-edge D flip-flop with active-low asynchronous reset."""

import hdl21 as h
from hdl21.prefix import n
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

L = 130 * n


def nmos(width):
    return LV_NMOS(IhpMosParams(w=width, l=L))


def pmos(width):
    return LV_PMOS(IhpMosParams(w=width, l=L))


@h.module
class at_dffr_1:
    CLK, D, RESET_B = h.Inputs(3)
    Q = h.Output()
    VDD, VSS = h.Inouts(2)

    clkn = h.Signal()
    mx, m, sx, s = h.Signals(4)  # master and slave store and output nodes
    mrn, mfp, mfn, sfp, sfn, srn = h.Signals(6)  # series stacks

    # CLOCK INVERTER
    mp_clkn = pmos(550 * n)(d=clkn, g=CLK, s=VDD, b=VDD)
    mn_clkn = nmos(740 * n)(d=clkn, g=CLK, s=VSS, b=VSS)

    # MASTER, TRANSPARENT WHILE CLK IS LOW
    # CLK itself gates the p side of the input gate and the n side of the feedback, so the master opens and
    # closes without waiting for clkn. No second clock inverter is needed.
    mp_tg1 = pmos(420 * n)(d=mx, g=CLK, s=D, b=VDD)
    mn_tg1 = nmos(550 * n)(d=mx, g=clkn, s=D, b=VSS)
    mp_m_data = pmos(740 * n)(d=m, g=mx, s=VDD, b=VDD)
    mp_m_reset = pmos(550 * n)(d=m, g=RESET_B, s=VDD, b=VDD)
    mn_m_data = nmos(740 * n)(d=m, g=mx, s=mrn, b=VSS)
    mn_m_reset = nmos(740 * n)(d=mrn, g=RESET_B, s=VSS, b=VSS)
    mp_mfb = pmos(300 * n)(d=mx, g=m, s=mfp, b=VDD)
    mp_mfb_clk = pmos(300 * n)(d=mfp, g=clkn, s=VDD, b=VDD)
    mn_mfb = nmos(300 * n)(d=mx, g=m, s=mfn, b=VSS)
    mn_mfb_clk = nmos(300 * n)(d=mfn, g=CLK, s=VSS, b=VSS)

    # SLAVE, TRANSPARENT WHILE CLK IS HIGH
    # RESET_B pulls sx up directly and opens the feedback's pull-down, so reset reaches Q in one stage
    # whichever latch is open.
    mp_tg2 = pmos(740 * n)(d=sx, g=clkn, s=m, b=VDD)
    mn_tg2 = nmos(550 * n)(d=sx, g=CLK, s=m, b=VSS)
    mp_sx_reset = pmos(550 * n)(d=sx, g=RESET_B, s=VDD, b=VDD)
    mp_s = pmos(300 * n)(d=s, g=sx, s=VDD, b=VDD)
    mn_s = nmos(300 * n)(d=s, g=sx, s=VSS, b=VSS)
    mp_sfb = pmos(300 * n)(d=sfp, g=s, s=VDD, b=VDD)
    mp_sfb_clk = pmos(300 * n)(d=sx, g=CLK, s=sfp, b=VDD)
    mn_sfb_clk = nmos(300 * n)(d=sx, g=clkn, s=sfn, b=VSS)
    mn_sfb = nmos(300 * n)(d=sfn, g=s, s=srn, b=VSS)
    mn_sfb_reset = nmos(300 * n)(d=srn, g=RESET_B, s=VSS, b=VSS)

    # OUTPUT
    mp_q = pmos(1120 * n)(d=Q, g=sx, s=VDD, b=VDD)
    mn_q = nmos(740 * n)(d=Q, g=sx, s=VSS, b=VSS)
