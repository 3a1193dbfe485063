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

    clkn, clkp, r = h.Signals(3)
    mx, m, sx, s = h.Signals(4)  # master and slave store and output nodes
    mfp, mfn, mrn, sfp, sfn, sn = h.Signals(6)  # series stacks

    # CLOCK AND RESET INVERTERS
    mp_clkn = pmos(420 * n)(d=clkn, g=CLK, s=VDD, b=VDD)
    mn_clkn = nmos(740 * n)(d=clkn, g=CLK, s=VSS, b=VSS)  # clkn falls fast, it opens the slave's p gate
    mp_clkp = pmos(420 * n)(d=clkp, g=clkn, s=VDD, b=VDD)
    mn_clkp = nmos(300 * n)(d=clkp, g=clkn, s=VSS, b=VSS)
    mp_r = pmos(420 * n)(d=r, g=RESET_B, s=VDD, b=VDD)
    mn_r = nmos(420 * n)(d=r, g=RESET_B, s=VSS, b=VSS)

    # MASTER, TRANSPARENT WHILE CLK IS LOW
    mp_tg1 = pmos(300 * n)(d=mx, g=clkp, s=D, b=VDD)
    mn_tg1 = nmos(300 * n)(d=mx, g=clkn, s=D, b=VSS)
    mp_m_data = pmos(1000 * n)(d=m, g=mx, s=VDD, b=VDD)
    mp_m_reset = pmos(420 * n)(d=m, g=RESET_B, s=VDD, b=VDD)
    mn_m_data = nmos(740 * n)(d=m, g=mx, s=mrn, b=VSS)
    mn_m_reset = nmos(420 * n)(d=mrn, g=RESET_B, s=VSS, b=VSS)
    mp_mfb = pmos(300 * n)(d=mfp, g=m, s=VDD, b=VDD)
    mp_mfb_clk = pmos(300 * n)(d=mx, g=clkn, s=mfp, b=VDD)
    mn_mfb = nmos(300 * n)(d=mfn, g=m, s=VSS, b=VSS)
    mn_mfb_clk = nmos(300 * n)(d=mx, g=clkp, s=mfn, b=VSS)

    # SLAVE, TRANSPARENT WHILE CLK IS HIGH
    # CLK itself gates the slave's n gate and its feedback's p device, so that the slave opens at once
    # on the rising edge. The master still closes on clkn and clkp, which hold depends on.
    mp_tg2 = pmos(740 * n)(d=sx, g=clkn, s=m, b=VDD)
    mn_tg2 = nmos(420 * n)(d=sx, g=CLK, s=m, b=VSS)
    mp_s_data = pmos(420 * n)(d=sn, g=sx, s=VDD, b=VDD)
    mp_s_reset = pmos(420 * n)(d=s, g=r, s=sn, b=VDD)
    mn_s_data = nmos(420 * n)(d=s, g=sx, s=VSS, b=VSS)
    mn_s_reset = nmos(420 * n)(d=s, g=r, s=VSS, b=VSS)
    mp_sfb = pmos(300 * n)(d=sfp, g=s, s=VDD, b=VDD)
    mp_sfb_clk = pmos(300 * n)(d=sx, g=CLK, s=sfp, b=VDD)
    mn_sfb = nmos(300 * n)(d=sfn, g=s, s=VSS, b=VSS)
    mn_sfb_clk = nmos(300 * n)(d=sx, g=clkn, s=sfn, b=VSS)

    # OUTPUT
    mp_q = pmos(1120 * n)(d=Q, g=sx, s=VDD, b=VDD)
    mn_q = nmos(740 * n)(d=Q, g=sx, s=VSS, b=VSS)
