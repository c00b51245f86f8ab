# Design notes

Design failures met while building the channel, each with its cause and fix.

