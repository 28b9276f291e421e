#!/usr/bin/env bash
# Stand-in for a build tool that never returns.
sleep 3600
