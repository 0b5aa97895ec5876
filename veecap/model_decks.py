# ==============================================================================
#  model_decks.py   block decks of the model bench
# ==============================================================================

import re

SUPPLIES = (1.08, 1.2, 1.32)


class DeckError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Header
# ------------------------------------------------------------------------------

def mismatch_header(header, seed):
    """The run's header with every MOS section swapped for its mismatch section and a seed of its own."""
    lines, swapped, seeded = [], 0, False
    for line in header.splitlines():
        found = re.match(r"^(\.lib\s+\S+cornerMOS(lv|hv)\.lib\s+)(mos_\w+?)\s*$", line, re.IGNORECASE)
        if found:
            if found.group(3).endswith("_mismatch"):
                raise DeckError(f"the header already loads {found.group(3)}")
            line = f"{found.group(1)}{found.group(3)}_mismatch"
            swapped += 1
        elif re.match(r"^\.option", line, re.IGNORECASE) and "seed=" in line:
            line = re.sub(r"seed=\S+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if not swapped:
        raise DeckError("the header loads no mos_<process> section to swap")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def prologue(header, netlist, title, includes=()):
    text = [f"* {title}", header.rstrip(), f".include {netlist}"]
    text += [f".include {path}" for path in includes]
    return "\n".join(text) + "\n"


def label(supply):
    return f"v{supply:.2f}".replace(".", "p")


# ------------------------------------------------------------------------------
#  Cell read current and bitline capacitances
# ------------------------------------------------------------------------------

def array_state():
    """.ic lines of the extracted array in a checkerboard; row 0 holds 0 on every BL side."""
    lines = []
    for row in range(16):
        for column in range(16):
            bit = 0 if row == 0 else (row + column) % 2
            cell = f"xarray.xcell_{row}_{column}"
            lines.append(f".ic v({cell}_q)={{{bit}*vdd}} v({cell}_qb)={{{1 - bit}*vdd}}")
    return lines


def current_deck(prologue_text):
    """Cell current into a held bitline, replica current into a held RBL, and
    the fall of a floating selected bitline and of a floating RBL."""
    bitlines = " ".join(f"BL{k}" for k in range(16))
    complements = " ".join(f"BLB{k}" for k in range(16))
    wordlines = " ".join(f"WL{k}" for k in range(16))
    lines = [prologue_text, ".option reltol=1e-4", ".param rrbl=1", ""]
    lines += [
        "Vdd    VDD   0  {vdd}",
        "Vbl    VBL   0  {vdd}",
        "Vcell  BL4   0  {vdd}",
        "Vrbl   VRBL  0  {vdd}",
        "Rrbl   VRBL  RBL {rrbl}",
        "Vwl    VWL   0  pwl(0 0 0.2n 0 0.25n {vdd})",
        "Rwl0   VWL   WL0  200",
        "Rrwl   VWL   RWL  200",
    ]
    lines += [f"Rwl{k}  WL{k}  0  2k" for k in range(1, 16)]
    held = [f"BL{k}" for k in range(5, 16)] + [f"BLB{k}" for k in range(4, 16)]
    lines += [f"Rpre_{net}  VBL  {net}  2k" for net in held]
    lines += [
        f"Xarray {wordlines} {bitlines} {complements} RWL RBL VDD 0 array",
        "",
        "* column slice 0 with column 1 selected, precharge off",
        "Vpchb PCHB 0 {vdd}",
        "Vsel1 SEL1 0 {vdd}",
        "Vselb1 SELB1 0 0",
        "Vsel  SELOFF 0 0",
        "Vselb SELBOFF 0 {vdd}",
        "Vlow  LOW 0 0",
        "Vhigh HIGH 0 {vdd}",
        "xcol BL0 BL1 BL2 BL3 BLB0 BLB1 BLB2 BLB3 PCHB SELOFF SEL1 SELOFF SELOFF SELBOFF SELB1 SELBOFF SELBOFF",
        "+ LOW LOW LOW LOW HIGH LOW Q VDD 0 column",
        "",
        "* RBL's own loads in the timing block",
        "xrbl_pre RBL PCHB VDD replica_precharge",
        "xrbl_stop LOW RBL rbl_stop VDD 0 trip_nor2",
        "xtrip HIGH RBL rtrip VDD 0 nor2",
        "",
    ]
    lines += array_state()
    lines += [".ic " + " ".join(f"v({net})={{vdd}}" for net in
                                ["BL0", "BL1", "BL2", "BL3", "BLB0", "BLB1", "BLB2", "BLB3", "RBL", "xcol.DL", "xcol.DLB"])]
    control = [".control", "save v(WL0) v(RWL) v(BL1) v(RBL) i(Vcell) i(Vrbl)"]
    for supply in SUPPLIES:
        tag = label(supply)
        half, drop = supply / 2, supply - 0.1
        control += [
            f"alterparam vdd = {supply}",
            "alterparam rrbl = 1",
            "reset",
            "tran 5p 0.8n",
            f"meas tran twl when v(WL0)={half} rise=1",
            f"meas tran tbl when v(BL1)={drop} fall=1",
            "let n_end = length(time) - 1",
            f"let {tag}_cell_ua = -1e6*i(Vcell)[n_end]",
            f"let {tag}_rbl_ua = -1e6*i(Vrbl)[n_end]",
            f"let {tag}_bl_drop_ps = 1e12*(tbl - twl)",
            f"print {tag}_cell_ua {tag}_rbl_ua {tag}_bl_drop_ps",
            "destroy all",
            "alterparam rrbl = 1e12",
            "reset",
            "tran 5p 0.8n",
            f"meas tran trwl when v(RWL)={half} rise=1",
            f"meas tran trbl when v(RBL)={half} fall=1",
            f"let {tag}_rbl_half_ps = 1e12*(trbl - trwl)",
            f"print {tag}_rbl_half_ps",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Decoder and timing gates, with the replica bitline driven by a ramp
# ------------------------------------------------------------------------------

def periphery_deck(prologue_text, replica_ps):
    """START to wordline, wordline to replica wordline, RBL to SAE in both
    modes and the fast write wordline pulse, on the periphery without the array.

    RBL falls as a ramp that starts at the replica wordline's 50% point and
    passes half the supply after the replica time that the model predicts, so
    the trip gates see the replica's own slope."""
    bitlines = [(f"BL{k}", f"BLB{k}") for k in range(16)]
    lines = [prologue_text, ".param mode=0 we=0 tfall=100n tramp=100p", ""]
    lines += [
        "Vdd      VDD       0  {vdd}",
        "Vstart   start_in  0  pwl(0 0 1n 0 1.05n {vdd})",
        "Vwe      we_in     0  {we*vdd}",
        "Vmode    mode_in   0  {mode*vdd}",
        "Vaddr    addr_in   0  0",
        "Vwd      wd_in     0  0",
        "Vone     ONE       0  {vdd}",
        "Vzero    ZERO      0  0",
        "Vrbl     rbl_src   0  pwl(0 {vdd} {tfall} {vdd} {tfall+tramp} 0)",
        "Rrbl     rbl_src   RBL  20",
        "",
        "* control nets from kit buffers and their wires, as the macro drives them",
        "xbstart START  start_in VDD 0 sg13g2_buf_1",
        "xbwe    WE     we_in    VDD 0 sg13g2_buf_1",
        "xbmode  MODE_R mode_in  VDD 0 sg13g2_buf_1",
        "Xwstart START  0 cparasitic C=20f",
        "Xwwe    WE     0 cparasitic C=20f",
        "Xwmode  MODE_R 0 cparasitic C=20f",
    ]
    for net in ["RA0", "RA1", "RA2", "RA3", "CA0", "CA1"]:
        lines += [f"xb{net.lower()} {net} addr_in VDD 0 sg13g2_buf_1", f"Xw{net.lower()} {net} 0 cparasitic C=15f"]
    for bit in range(4):
        lines += [f"xbwd{bit} WD{bit} wd_in VDD 0 sg13g2_buf_1"]
    wordlines = " ".join(f"WL{k}" for k in range(16))
    lines += [
        "",
        f"xrowdec RA0 RA1 RA2 RA3 WLE {wordlines} RWL VDD 0 rowdec",
        "xcoldec CA0 CA1 SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3 VDD 0 coldec",
        "xtiming START WE MODE_R RBL RWL PCHB WLE WEN SAE LOAD DONE VDD 0 timing",
        "",
        "* the selected row's 32 pass gates and wire",
    ]
    lines += [f"xwl_load{k} WL0 0 wl_load" for k in range(16)]
    lines += ["Xwwl0 WL0 0 cparasitic C=9f", ""]
    for bit in range(4):
        group = bitlines[4 * bit:4 * bit + 4]
        lines += [
            f"xcolumn{bit} " + " ".join(pair[0] for pair in group) + " " + " ".join(pair[1] for pair in group),
            "+ PCHB SEL0 SEL1 SEL2 SEL3 SELB0 SELB1 SELB2 SELB3",
            f"+ SAE WD{bit} WEN LOAD ONE ZERO Q{bit} VDD 0 column",
        ]
    lines += [f"Xw{net} {net} 0 cparasitic C=20f" for pair in bitlines for net in pair]

    # Output latches start in a defined state; left free, the sf_cold operating point failed
    lines += [f".ic v(xcolumn{bit}.xol.M)=0 v(xcolumn{bit}.xol.MB)={{vdd}}" for bit in range(4)]
    control = [".control", "save v(START) v(WL0) v(RWL) v(RBL) v(SAE)"]
    for supply in SUPPLIES:
        tag = label(supply)
        half = supply / 2
        ramp = 2 * replica_ps[supply] * 1e-12
        control += [
            f"alterparam vdd = {supply}",
            "alterparam mode = 0",
            "alterparam we = 0",
            "alterparam tfall = 100n",
            "reset",
            "tran 10p 3.5n",
            f"meas tran tstart when v(START)={half} rise=1",
            f"meas tran twl when v(WL0)={half} rise=1",
            f"meas tran trwl when v(RWL)={half} rise=1",
            f"let {tag}_decode_ps = 1e12*(twl - tstart)",
            f"let {tag}_skew_ps = 1e12*(trwl - twl)",
            f"print {tag}_decode_ps {tag}_skew_ps",
            "alterparam tfall = $&trwl",
            "destroy all",
        ]
        for mode, we, name in ((0, 0, "trip_fast"), (1, 0, "trip_margin"), (0, 1, "write")):
            control += [
                f"alterparam mode = {mode}",
                f"alterparam we = {we}",
                f"alterparam tramp = {ramp:.6g}",
                "reset",
                f"tran 10p {6 if we else 4.5}n",
                f"meas tran trbl when v(RBL)={half} fall=1",
            ]
            if we:
                control += [
                    f"meas tran tup when v(WL0)={half} rise=1",
                    f"meas tran tdown when v(WL0)={half} fall=1",
                    f"let {tag}_write_pulse_ps = 1e12*(tdown - tup)",
                    f"print {tag}_write_pulse_ps",
                ]
            else:
                control += [
                    f"meas tran tsae when v(SAE)={half} rise=1",
                    f"let {tag}_{name}_ps = 1e12*(tsae - trbl)",
                    f"print {tag}_{name}_ps",
                ]
            control += ["destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Access control, CE to START
# ------------------------------------------------------------------------------

CONTROL_PINS = ["csb", "web", "oeb", "mode", "a0", "a1", "a2", "a3", "a4", "a5", "d0", "d1", "d2", "d3"]


def control_deck(prologue_text):
    """Two deselected cycles bring the control to idle, then a read starts."""
    lines = [prologue_text, ".param tcyc=5n tedge=100p", ""]
    lines += [
        "Vdd     VDD     0  {vdd}",
        "Vce     pin_ce  0  pulse(0 {vdd} 1n {tedge} {tedge} {tcyc/2-tedge} {tcyc})",
        "Rce     pin_ce  CE 500",
        "Vcsb    pin_csb 0  pwl(0 {vdd} {1n+1.5*tcyc} {vdd} {1n+1.5*tcyc+tedge} 0)",
        "Rcsb    pin_csb CSB 500",
        "Vweb    pin_web 0  {vdd}",
        "Rweb    pin_web WEB 500",
        "Vdone   pin_done 0  0",
        "Rdone   pin_done DONE 500",
        "Vlow    LOW     0  0",
        "",
        "Xwire_ce  CE     0    cparasitic C=6f",
        "xbuf_csb  csb_b  CSB  VDD 0 sg13g2_buf_1",
        "xbuf_web  web_b  WEB  VDD 0 sg13g2_buf_1",
        "xbuf_done done_b DONE VDD 0 sg13g2_buf_1",
    ]
    for pin in CONTROL_PINS[2:]:
        lines.append(f"xbuf_{pin} {pin}_b LOW VDD 0 sg13g2_buf_1")
    lines += [
        "xctrl CE csb_b web_b oeb_b mode_b a5_b a4_b a3_b a2_b a1_b a0_b",
        "+ d3_b d2_b d1_b d0_b done_b START WE MODE_R RA3 RA2 RA1 RA0",
        "+ CA1 CA0 WD3 WD2 WD1 WD0 OE VDD 0 veecap_ctrl",
        "Xwire_start START 0 cparasitic C=20f",
        "* START's first stage in the timing block",
        "xstart_load START startb VDD 0 inverter",
    ]
    for net, load in [("WE", 20), ("MODE_R", 20), ("RA0", 15), ("RA1", 15), ("RA2", 15), ("RA3", 15),
                      ("CA0", 15), ("CA1", 15), ("WD0", 15), ("WD1", 18), ("WD2", 21), ("WD3", 24), ("OE", 24)]:
        lines.append(f"Xwire_{net.lower()} {net} 0 cparasitic C={load}f")
    control = [".control", "save v(CE) v(START)"]
    for supply in SUPPLIES:
        tag = label(supply)
        half = supply / 2
        control += [
            f"alterparam vdd = {supply}",
            "reset",
            "tran 20p 13n",
            f"meas tran tce when v(CE)={half} rise=3",
            f"meas tran tstart when v(START)={half} rise=1 td=10n",
            f"let {tag}_control_ps = 1e12*(tstart - tce)",
            f"print {tag}_control_ps",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Sense amplifier to Q
# ------------------------------------------------------------------------------

def output_deck(prologue_text, split_mv):
    """SAE to Q of the four slices at the split that the model predicts."""
    lines = [prologue_text, ".param split=0.1", ""]
    lines += [
        "Vdd   VDD    0  {vdd}",
        "Vdl   dl_src 0  {vdd}",
        "Vdlb  dlb_src 0 {vdd-split}",
        "Vsae  sae_in 0  pwl(0 {vdd} 0.5n {vdd} 0.55n 0)",
        "Voe   OE     0  {vdd}",
        "Voeb  OEB    0  0",
        "xbsae sae_b sae_in VDD 0 sg13g2_buf_1",
        "xsae_drv sae_b SAE VDD 0 driver",
        "Xwire_sae SAE 0 cparasitic C=9f",
        "xload_inv SAE loadb VDD 0 inverter",
        "xload_drv loadb LOAD VDD 0 inverter",
        "Xwire_load LOAD 0 cparasitic C=9f",
    ]
    for bit in range(4):
        lines += [
            f"xrdl{bit}  dl_src  dl{bit}  0  rppd  w=0.5e-6 l=4e-6",
            f"xrdlb{bit} dlb_src dlb{bit} 0  rppd  w=0.5e-6 l=4e-6",
            f"Xcdl{bit}  dl{bit}  0 cparasitic C=30f",
            f"Xcdlb{bit} dlb{bit} 0 cparasitic C=30f",
            f"xsa{bit} dl{bit} dlb{bit} SAE out{bit} outb{bit} VDD 0 sense_amp",
            f"xol{bit} out{bit} outb{bit} LOAD OE OEB Q{bit} VDD 0 out_latch",
            f"xqload{bit} sink{bit} Q{bit} VDD 0 sg13g2_buf_1",
            f"Xwq{bit} Q{bit} 0 cparasitic C=20f",
            f".ic v(xol{bit}.M)=0 v(xol{bit}.MB)={{vdd}}",
        ]
    control = [".control", "save v(SAE) v(Q0) v(Q1) v(Q2) v(Q3)"]
    for supply in SUPPLIES:
        tag = label(supply)
        half = supply / 2
        control += [
            f"alterparam vdd = {supply}",
            f"alterparam split = {split_mv[supply] / 1e3:.6g}",
            "reset",
            "tran 5p 2n",
            f"meas tran tsae when v(SAE)={half} rise=1",
        ]
        for bit in range(4):
            control.append(f"meas tran tq{bit} when v(Q{bit})={half} cross=1")
        control += [
            "let first = (tq0 + tq1 + abs(tq0 - tq1))/2",
            "let second = (tq2 + tq3 + abs(tq2 - tq3))/2",
            f"let {tag}_output_ps = 1e12*((first + second + abs(first - second))/2 - tsae)",
            f"print {tag}_output_ps",
            "destroy all",
        ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Mismatch: read SNM
# ------------------------------------------------------------------------------

def snm_deck(prologue_text, samples):
    """Butterfly curves of many cells in one deck, each cell its own draw.

    Every cell's forced node hangs on one swept source through its own
    resistor, so one sweep gives every cell's curve."""
    lines = [prologue_text, ".option reltol=1e-4", "", "Vdd VDD 0 {vdd}", "Vforce_q force_q 0 0", "Vforce_qb force_qb 0 0"]
    for k in range(samples):
        lines += [
            f"Rwl{k}  VDD WL{k}  1k",
            f"Rbl{k}  VDD BL{k}  1k",
            f"Rblb{k} VDD BLB{k} 1k",
            f"Xcell{k} BL{k} BLB{k} WL{k} VDD 0 bitcell",
            f"Rfq{k}  xcell{k}.Q  force_q  1e12",
            f"Rfqb{k} xcell{k}.QB force_qb 1m",
        ]
    saves_q = " ".join(f"v(xcell{k}.Q)" for k in range(samples))
    saves_qb = " ".join(f"v(xcell{k}.QB)" for k in range(samples))
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {saves_q} {saves_qb}"]
    for supply in SUPPLIES:
        tag = label(supply)
        step = supply / 270
        control += [f"alter Vdd dc = {supply}"]
        control += [f"alter Rfq{k} 1e12" for k in range(samples)] + [f"alter Rfqb{k} 1m" for k in range(samples)]
        control += [f"dc Vforce_qb 0 {supply} {step:.6g}", f"wrdata snm_q_{tag}.txt {saves_q}", "destroy all"]
        control += [f"alter Rfqb{k} 1e12" for k in range(samples)] + [f"alter Rfq{k} 1m" for k in range(samples)]
        control += [f"dc Vforce_q 0 {supply} {step:.6g}", f"wrdata snm_qb_{tag}.txt {saves_qb}", "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Mismatch: sense amplifier offset
# ------------------------------------------------------------------------------

def offset_deck(prologue_text, samples, steps=11, window=0.15):
    """Offset of many sense amplifiers by bisection, each amplifier with its own
    data-line sources, all searched together in one transient a step."""
    # Inputs follow the supply that the control alters, so the samples keep their draws
    lines = [prologue_text, "", "Vdd VDD 0 {vdd}", "Vsae_unit sae_unit 0 pwl(0 0 1n 0 1.05n 1)",
             "Bsae sae_in 0 v = v(sae_unit)*v(VDD)", "Voe OE VDD 0", "Voeb OEB 0 0",
             "xbsae SAE sae_in VDD 0 sg13g2_buf_4"]
    for k in range(samples):
        lines += [
            f"Vdl{k}  dl_src{k}  0 {{vdd - 0.06}}",
            f"Vdlb{k} dlb_src{k} 0 {{vdd - 0.06}}",
            f"xrdl{k}  dl_src{k}  dl{k}  0 rppd w=0.5e-6 l=4e-6",
            f"xrdlb{k} dlb_src{k} dlb{k} 0 rppd w=0.5e-6 l=4e-6",
            f"Xcdl{k}  dl{k}  0 cparasitic C=30f",
            f"Xcdlb{k} dlb{k} 0 cparasitic C=30f",
            f"xsa{k} dl{k} dlb{k} SAE out{k} outb{k} VDD 0 sense_amp",
            f"xol{k} out{k} outb{k} 0 OE OEB q{k} VDD 0 out_latch",
        ]
    saves = " ".join(f"v(out{k}) v(outb{k})" for k in range(samples))
    control = [".control", f"save {saves}"]
    for supply in SUPPLIES:
        tag = label(supply)
        common = supply - 0.06
        control += [
            f"alter Vdd dc = {supply}",
            f"let low = vector({samples})*0 - {window}",
            f"let high = vector({samples})*0 + {window}",
            f"repeat {steps}",
            "  let middle = (low + high)/2",
        ]
        for k in range(samples):
            control += [
                f"  let up = {common} + middle[{k}]/2",
                f"  let down = {common} - middle[{k}]/2",
                f"  alter Vdl{k} dc = $&up",
                f"  alter Vdlb{k} dc = $&down",
            ]
        control += ["  tran 20p 2n", "  let n_end = length(time) - 1"]
        for k in range(samples):
            control += [
                f"  if v(out{k})[n_end] - v(outb{k})[n_end] > 0",
                f"    let high[{k}] = middle[{k}]",
                "  else",
                f"    let low[{k}] = middle[{k}]",
                "  end",
            ]
        control += ["  destroy all", "end", "let offset = 1e3*(low + high)/2"]
        control += [f"let {tag}_offset{k}_mv = offset[{k}]" for k in range(samples)]
        control += ["print " + " ".join(f"{tag}_offset{k}_mv" for k in range(samples))]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Mismatch: write flip
# ------------------------------------------------------------------------------

def flip_deck(prologue_text, samples):
    """Opposite write of many cells, each through its own write driver and
    column mux onto a loaded bitline pair, from wordline 50% up to both nodes
    within 10% of their rails."""
    # Inputs follow the supply that the control alters, so the samples keep their draws
    lines = [prologue_text, "", "Vdd VDD 0 {vdd}",
             "Vwl_unit wl_unit 0 pwl(0 1 0.5n 1 0.55n 0)", "Bwl wl_in 0 v = v(wl_unit)*v(VDD)",
             "Vwen_unit wen_unit 0 pwl(0 0 0.3n 0 0.35n 1)", "Bwen wen_in 0 v = v(wen_unit)*v(VDD)",
             "Vwd WD 0 0", "Vsel SEL VDD 0", "Vselb SELB 0 0",
             "Vpre_unit pre_unit 0 pwl(0 1 0.2n 1 0.25n 0)", ".model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12"]
    for k in range(samples):
        lines += [
            f"xbwl{k} wl_in WL{k} VDD 0 driver",
            f"xbwen{k} WEN{k} wen_in VDD 0 sg13g2_buf_4",
            f"Xwwl{k} WL{k} 0 cparasitic C=20f",
            f"Xcell{k} BL{k} BLB{k} WL{k} VDD 0 bitcell",
            f"Xcbl{k}  BL{k}  0 cparasitic C=20f",
            f"Xcblb{k} BLB{k} 0 cparasitic C=20f",
            f"xmux{k} BL{k} BLB{k} DL{k} DLB{k} SEL SELB VDD 0 colmux",
            f"xwd{k} DL{k} DLB{k} WD WEN{k} VDD 0 write_driver",
            f"Spre{k}  BL{k}  VDD pre_unit 0 precharge_switch",
            f"Spreb{k} BLB{k} VDD pre_unit 0 precharge_switch",
            f".ic v(xcell{k}.Q)={{vdd}} v(xcell{k}.QB)=0 v(BL{k})={{vdd}} v(BLB{k})={{vdd}}",
        ]
    saves = " ".join(f"v(xcell{k}.Q) v(xcell{k}.QB)" for k in range(samples))
    control = [".control", f"save v(WL0) {saves}"]
    for supply in SUPPLIES:
        tag = label(supply)
        control += [f"alter Vdd dc = {supply}", "tran 10p 4n", f"meas tran twl when v(WL0)={supply / 2} rise=1"]
        for k in range(samples):
            control += [
                f"meas tran tq{k} when v(xcell{k}.Q)={0.1 * supply} fall=1",
                f"meas tran tqb{k} when v(xcell{k}.QB)={0.9 * supply} rise=1",
                f"let {tag}_flip{k}_ps = 1e12*((tq{k} + tqb{k} + abs(tq{k} - tqb{k}))/2 - twl)",
            ]
        control += ["print " + " ".join(f"{tag}_flip{k}_ps" for k in range(samples)), "destroy all"]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Critical charge
# ------------------------------------------------------------------------------

def qcrit_deck(prologue_text, steps=10, top=120):
    """Smallest strike that flips the cell, either node and polarity, by bisection."""
    lines = [prologue_text, ".option reltol=1e-4",
             ".param tau_rise=5p tau_fall=50p t_strike=200p qstrike=10 strike=1 hold=1",
             ".param ipeak={qstrike*1e-15/(tau_fall-tau_rise)}",
             "Vdd VDD 0 {vdd}",
             "Rwl WL 0 2k", "Rpre_bl VDD BL 2k", "Rpre_blb VDD BLB 2k",
             "Xwire_bl BL 0 cparasitic C=12f", "Xwire_blb BLB 0 cparasitic C=12f",
             "Xdut BL BLB WL VDD 0 bitcell"]
    lines += [
        "Istrike_q1  xdut.Q  0       EXP(0 {ipeak*(strike==1)} {t_strike} {tau_rise} {t_strike} {tau_fall})",
        "Istrike_q0  0       xdut.Q  EXP(0 {ipeak*(strike==2)} {t_strike} {tau_rise} {t_strike} {tau_fall})",
        "Istrike_qb1 xdut.QB 0       EXP(0 {ipeak*(strike==3)} {t_strike} {tau_rise} {t_strike} {tau_fall})",
        "Istrike_qb0 0       xdut.QB EXP(0 {ipeak*(strike==4)} {t_strike} {tau_rise} {t_strike} {tau_fall})",
        ".ic v(xdut.Q)={vdd*hold} v(xdut.QB)={vdd*(1-hold)}",
    ]
    control = [".control", "save v(xdut.Q) v(xdut.QB)"]
    for supply in SUPPLIES:
        tag = label(supply)
        control += [f"alterparam vdd = {supply}"]
        for case, hold in ((1, 1), (2, 0), (3, 0), (4, 1)):
            control += [
                f"alterparam strike = {case}",
                f"alterparam hold = {hold}",
                "let q_low = 0",
                f"let q_high = {top}",
                "let bracket = 0",
                "let step = -1",
                f"while step lt {steps}",
                "  if step lt 0",
                "    let q_try = q_high",
                "  else",
                "    let q_try = (q_low + q_high)/2",
                "  end",
                "  alterparam qstrike = $&q_try",
                "  reset",
                "  tran 1p 2n",
                "  let n_end = length(time) - 1",
                "  let spread = v(xdut.Q)[n_end] - v(xdut.QB)[n_end]",
                f"  let flipped = {'spread lt 0' if hold else 'spread gt 0'}",
                "  if step lt 0",
                "    let bracket = flipped",
                "  else",
                "    if flipped gt 0.5",
                "      let q_high = q_try",
                "    else",
                "      let q_low = q_try",
                "    end",
                "  end",
                "  destroy all",
                "  let step = step + 1",
                "end",
                "if bracket gt 0.5",
                f"  let {tag}_qcrit{case}_fc = q_high",
                f"  print {tag}_qcrit{case}_fc",
                "else",
                f"  echo \"qcrit: the largest strike left the cell unflipped in case {case}\"",
                "end",
            ]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
#  Whole macro, fast read access
# ------------------------------------------------------------------------------

ACCESS_SAVES = ("v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) v(xdut.START) v(xdut.DONE) "
                "v(xdut.xcore.WL15) v(xdut.xcore.RWL) v(xdut.xcore.SAE) "
                "v(xdut.xcore.BL3) v(xdut.xcore.BLB3) v(xdut.xcore.BL7) v(xdut.xcore.BLB7) "
                "v(xdut.xcore.BL11) v(xdut.xcore.BLB11) v(xdut.xcore.BL15) v(xdut.xcore.BLB15)")

ACCESS_VECTORS = ("v(VDD) v(CE) v(Q0) v(Q1) v(Q2) v(Q3) v(TCYC) v(TSTART) start done wl15 rwl sae "
                  "bl3 blb3 bl7 blb7 bl11 blb11 bl15 blb15")


def access_deck(prologue_text, supply, stimulus):
    """The access bench's sequence on the whole macro, at the corner's supply, in fast mode."""
    lines = [
        prologue_text,
        f".param vdd={supply} mode=0",
        ".param tcyc={mode > 0.5 ? 16n : 10n}",
        ".param tramp=200n tstart=210n tedge=100p",
        "",
        "xdut CE CSB WEB OEB MODE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD 0 veecap",
    ]
    for bit in range(4):
        lines += [f"xload{bit} sink{bit} Q{bit} VDD 0 sg13g2_buf_1", f"xwire{bit} Q{bit} 0 cparasitic C=20f"]
    lines += ["vconst_tcyc   TCYC   0 {tcyc}", "vconst_tstart TSTART 0 {tstart}", "", stimulus.rstrip(), "",
              ".tran 100p {tstart+ncycles*tcyc} 0 1n"]
    control = [
        ".control",
        f"save {ACCESS_SAVES}",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "let start = v(xdut.START)",
        "let done = v(xdut.DONE)",
        "let wl15 = v(xdut.xcore.WL15)",
        "let rwl = v(xdut.xcore.RWL)",
        "let sae = v(xdut.xcore.SAE)",
    ]
    for column in (3, 7, 11, 15):
        control += [f"let bl{column} = v(xdut.xcore.BL{column})", f"let blb{column} = v(xdut.xcore.BLB{column})"]
    control += [f"wrdata access.txt {ACCESS_VECTORS}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"
