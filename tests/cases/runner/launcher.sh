#!/bin/sh
# A launcher for the runner tests (tests/runner_jobs.test): appends its
# arguments to the file named by $USCAL_RUNNER_RECORD, then runs them.
printf '%s\n' "$*" >> "$USCAL_RUNNER_RECORD"
exec "$@"
