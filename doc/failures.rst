Design failures
===============

Each entry records a failure met while designing, its cause, the fix and the
run that showed it.
