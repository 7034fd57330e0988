# emmer-lift datasheet

emmer-lift is a hard-macro charge pump on SKY130 that harvests an on-chip photodiode. It takes the
photodiode node VPV at 0.35 to 0.45 V, seen through 1 kohm, and delivers a net current into the
chip's storage rail VOUT (1.0 to 1.6 V). At VPV 0.40 V and VOUT 1.15 V it delivers at least 0.5 uA
at every corner. Asleep it draws below 10 nA from VOUT, and after EN it is back at full current
within 40 clock cycles.

## How it works

The core is a three-stage Dickson pump in two antiphase branches (A and B). Each stage has a pair
of 18..20 pF MIM flying caps, an NMOS pair that fills the flying node from the DC node below and a
PMOS pair that empties it into the DC node above. The switches are static: each is gated from the
antiphase flying node of the neighbouring stage, so that on and off differ by about VPV. The bottom
plates of A1, B2 and A3 (BPA) and of B1, A2 and B3 (BPB) are driven in antiphase between 0 and
VPV. Each output stage is an NMOS push-pull from VPV whose gates swing at VCK = VOUT levels.

Before each transition a third phase, clk3, shorts BPA to BPB, so that the plate going high
starts from VPV / 2 (charge reuse). The three-phase non-overlap generator (phase_gen) runs from
VCK and takes its clock from the sequencer. Isolation switches cut VCORE from VOUT and VCK from
VDDA in sleep.

The sequencer (wake_seq, on sky130_fd_sc_hd cells, supplied from VDDD) synchronises EN in two
flops, raises PON, then opens the output clock gate CKG on a whole clock pulse. READY rises after
20 counted CKG cycles. EN low stops CKG after a whole pulse and then drops PON and READY. Every
clock gate is a latch cleared by RESET_N, so that CKG is low in reset.

The macro cannot start from an empty storage. With VOUT at 0 the sequencer has no supply and the
drivers' high side no gate drive, so a cold-start pump (not part of this macro) must first bring
VOUT up to the lowest VOUT at which the macro pumps (see "Start-up and rise of the storage").

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VPV | power in | 0.35..0.45 V behind 1 kohm | photodiode node; supplies the bottom-plate drivers |
| VOUT | power out | 1.0..1.6 V | pump output into the storage rail |
| VDDA | power in | tied to VOUT | clock path (generator, driver tapers) through the header |
| VDDD | power in | tied to VOUT | sequencer |
| VSS | ground | | |
| CLK | in | 200 kHz, 5 ns edges, VDDD levels | free-running clock |
| EN | in | asynchronous | wake request |
| RESET_N | in | active low, asynchronous | power-on reset: CKG, PON and READY low |
| REUSE_EN | in | static, VDDA levels | 1: charge reuse on; 0: clk3 held low |
| READY | out | VDDD levels | high after the counted wake-up |

## Operating conditions

| condition | range |
|---|---|
| VPV (photodiode through 1 kohm) | 0.35..0.45 V |
| VOUT (held by the storage) | 1.0..1.6 V |
| temperature | 0..70 C |
| clock | 200 kHz, 5 ns edges |
| corners | tt 27 C; ss_cold: ss, 0 C, MIM low; ff_hot: ff, 70 C, MIM low |

There is no trim.

## Electrical characteristics

RESULTS_TABLE

## Curves

### Net current and efficiency against VOUT

![Net IOUT against VOUT](iout_vs_vout.png)

![Efficiency against VOUT](efficiency_vs_vout.png)

CURVES_TEXT

### Wake-up

![Net current per cycle after EN](wakeup_per_cycle.png)

WAKE_TEXT

### Start-up and rise of the storage

![Rise of a 1 nF storage](rise_1nf.png)

RISE_TEXT

### Photodiode sag under load

![VPV under load](vpv_sag.png)

SAG_TEXT

### Slow-switching boundary

![Slow-switching boundary](slow_switching_boundary.png)

BOUNDARY_TEXT

### Core layout

![dickson_core layout](dickson_core_layout.png)

The core is 351 x 244.5 um (0.086 mm2). It is drawn by layout/dickson_core.py and checked in
signoff/dickson_core.toml (DRC in KLayout and Magic, LVS in netgen, C-only extraction). The
picture comes from layout/render_png.py.

## The model

MODEL_TEXT

## How the figures were made

SOURCES_TEXT
