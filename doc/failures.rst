Design failures
===============

Each failure met while designing the converter is kept here with its cause and the fix that was made.
The run that showed it is named where it came from a bench.

