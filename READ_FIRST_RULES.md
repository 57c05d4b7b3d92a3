# Rules from the lead for this worktree (read before you work; do not commit this file)

## Project and ground rules (read first)

sustrim_sar_adc is product IP: a 10-bit, 2 MS/s differential SAR ADC on SKY130 (two-comparator race, power-on offset nulling). The reviewed plan is /work/shared/architecture.md, the specification /work/shared/specification.md, the locked limits /work/shared/lock/signoff/*.limits.toml, and /work/shared/notes/tools.md holds facts about signoff, ngspice, Magic and the kit that were met here: read tools.md before your first deck. The project's README.md and doc/*.rst describe what exists.

You work alone in your own git worktree (given below) on your own branch. Commit there (small commits, honest English messages). Never push, never touch /work/main or another worktree, never edit anything under /work/shared or /opt/signoff. The build folder is gitignored; `make all` builds the leaf netlists and the controller.

Rules that hold without exception:
- `signoff` is the project's sign-off. Never write, wrap, copy, audit or test a check that it makes. While designing, run one bench at one corner: `signoff sim signoff/sar_adc.toml BENCH --corner tt` (see `signoff help`, `signoff help spec`, `signoff help drawn`, `signoff help project`). Do not run the whole `signoff run` on sar_adc.toml (it takes over an hour); the lead does that once at the end.
- One run folder per worker (your worktree's build/), one thread per ngspice run (`set num_threads=1` in every deck), fixed seeds, limits by count and not by seconds. Use at most 2 CPU cores at a time; the machine has 8 shared by four workers. Start only processes you need, and end only processes you started, by their id. Never change CPU affinity, cpuset or OOM score of processes you did not start.
- No ideal source, switch, delay or amplifier may stand in or between the IP's analog blocks in a bench. Benches feed signals through a real source impedance with real edges. To save time shorten a run; never substitute a block.
- A design is never made weaker to pass something, and no limit or gate is eased. A check that can't run fails: a missing file, a crash, a time-out, an unparsed line is never a pass or a zero.
- Every bench prints its CPU seconds as a figure (for example `cpu_s = 123.4`).
- Generated files are committed with their generator and say so. Never commit GDS, waveforms, raw files or extraction output. Test inputs the project writes go in tests/cases/.
- Everything is in English. Name no process or kit that isn't on this machine (a wrong kit name in a test is the made-up name nokit).
- Ask a registry only for packages that the project imports, never for another project's source or test data. What was refused is not asked for again by another name, route or site.
- Don't compile with -march=native. `read_slang` is built into Yosys. `$PYTHON_EXE` has klayout.
- Project files cite a document by title and section, never by file name, and name a limit as the specification's. Never write that a person did what was done here, and claim only what was actually run.
- Where signoff itself is wrong or can't serve the design, stop working round it: report it to the lead with what you saw.

House style (paste from the project's style guide; follow it in code and documents):

Style. The code and documents should read as if a chip team had written them for its members. That is far looser than this brief or the plan. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment should not refer the reader to this brief, the plan or the spec. A file does not begin by summarizing its ports, timing, options, steps or tests. New names use whole words (loop indices, symbols and standard abbreviations are fine), and steps are separated by blank lines. Documents are brief, in complete and natural sentences, with the usual headings. They begin with the design, not with an outline of what follows, and cover normal operation ahead of special cases. Ports, registers and results go in tables. Any number or rule that verification needs is given, once, and common knowledge in the field is omitted. Avoid stringing facts along with dashes, colons or semicolons. A colon may introduce a list, and an example, unit or signal name may go in parentheses. Write ordinary engineering English, in which the passive voice is normal, as are "must", "can", "will", "note that", "because" and "to avoid". Choose the customary term (testbench, PDK, asserted, is placed, contains). Use possessives, "never", "every", "own", "exactly" and the pattern "X, so Y" sparingly. Make up no author, company, date, review or experiment, and put in no deliberate typo, dead code or fake TODO. Requirements of the project or of a file format come first, for example naming conventions, written reasons, citations, caveats, a shebang or the title line of a SPICE deck. Style is not checked in CI. In this team comments are few and in lower case, and files have neither headers nor ruled lines. The documents are written as a reference manual.

Reporting: when you stop, your last message is your report to the lead. Give the branch and commits, what works, the figures you measured with the exact command and corner that made each, what you did not run, every design failure you met with its cause and fix (the lead puts these into doc/failures.rst), and any finding in a file you were told not to touch. Work for at most about 2.5 hours of wall time; hand back a first cut that works rather than nothing. Commit before you stop.
