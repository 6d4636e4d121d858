#!/bin/sh
# Stand-in interpreter: prints its arguments and exits with FAKE_EXIT
echo "echo_command: $*"
exit "${FAKE_EXIT:-0}"
