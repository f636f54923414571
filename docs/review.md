# Review table

The project's own table of the design review's findings (Jarrow design review, R1 to R11) and
of the second review's cases (1 to 5): for each, the test or run that would show it if it came
back, and its latest result. "Schematic" figures come from the transistor netlists in netlist/;
nothing here is from an extracted layout yet.

| Finding | Test or run that shows it | Latest result |
|---|---|---|
| R1 replica fires early, split under 100 mV | `macro` bench: bl_split_mv, far column 15 at SAE, every corner (row bitline_split); replica with a full row's RWL load and a real bitline's loads (netlist/replica.sp) | see README results table (CI run) |
| R2 writes ended by the read replica fail at sf_cold | `macro` bench at sf_cold (row function): writes end at DONE plus a 4-stage delay cell; reads and writes end from one event (netlist/control.sp) | see README results table; the separate write-margin run with mismatch at sf_cold is not built yet (pending) |
| R3 bodies on a virtual rail | every block on VVSS has a body port tied to VSS (bitcell, write driver, replica, rail); no kit cell on VVSS (read in the netlists); retention bench measures with the body effect | held in the netlists; no automated check yet |
| R4 RDY, ISO and clock gate one edge off | sequencer's Icarus bench (tests/seq, edge by edge at both ends, PD withdrawn at each entry edge); `wake` bench reads from the first edge after RDY; latch-based clock gate sg13g2_lgcp_1 in control | Icarus bench passes on RTL and netlist (tests/seq); wake: see README |
| R5 retention benches never reached retention | `retention`, `wake`, `hold_snm` start from the DC-solved retention state (.ic on cells and keeper, initial operating point); `retention` refuses to print a current if VVSS or VDDL moves over 2% from its DC value | see README |
| R6 retention budget ten times wrong | three domains (array on VVSS, logic behind a header, hand-written keeper on VDD); `retention` bench at fast with the split by domain | 486 nA at fast (limit 150): pending |
| R7 CI over 30 minutes | each bench's run time recorded (README); the 20,000-run Monte Carlo left out of CI | see README: over 30 minutes (the whole-macro transient at reltol 1e-4) |
| R8 read charge half the real figure | `macro` bench i_read_ua at typical; D registers clocked on writes only (control) | see README |
| R9 SA offset budget | `sa_offset` bench, 50 mismatch samples at each corner (row sa_offset_sigma) | see README |
| R10 estimator degenerates in the column's dimension | tests/test_highsigma_estimator.py (linear tail and anisotropic cases in the column's dimension, zero failures, non-finite margins), tests/test_highsigma_column.py (garbled results raise, delvto read back) | see README |
| R11 a read that upsets its cell not caught | `macro` reads the inverse pattern twice | see README |
| Second review 1: no reset of the sequencer on wake-up | keeper's wake reset RSTN_SEQ = RST_N and VDDL valid and not parked, into the sequencer, the pulse flop and the output latches; `wake` starts with VDDL collapsed | fixed; wake: see README |
| Second review 2: WL parks released before drivers are valid | keeper's park latch I, set in retention, cleared only when the sequencer (out of reset) drops ISO late in its count; it holds WLs and PRE_N and clamps Q and RDY | fixed in the netlist; no bench varies the VDDL ramp or power-up states yet (pending) |
| Second review 3: wake bench passing without retention | `wake` and `retention` start from the DC-solved state; `wake` prints VVSS and VDDL when PD falls against their DC values | fixed |
| Second review 4: PD withdrawn during entry hangs | keeper's state latch with PD = 0 dominant; sequencer returns to its wake count on PD = 0 in entry or park (Icarus bench: PD withdrawn at E0, E1, E2 and in Park) | fixed (RTL and keeper); no transistor-level run of a short PD pulse yet (pending) |
| Second review 5: bitline leakage in retention | precharge on VDD with PRE_N held low by the keeper's park; write-driver sources on VVSS | fixed in the netlist; its share of the retention current is inside the measured total |
