# A flow run broke when its script was rewritten under it

One run of `flow/run.sh` ended after 8 minutes with "line 100: unexpected EOF while looking for matching
`"'", although the flow itself had finished. bash reads a script as it goes, and the file had been rewritten
with a longer version while make was running, so the shell went on at its old offset in the new text.

Fix: none in the script. A run of the flow takes several minutes, so `flow/run.sh` is left alone while one
is running, and a changed script is only judged from a fresh run.
