"""Write the ngspice script that names the nodes a walking post reads, for a deck to source before its run.

The deck runs it from its run folder with ngspice's shell command, sources the script and saves
$post_nodes. ngspice ignores a save command inside a sourced script, so the script only sets the list.
"""

import argparse
import os
import sys

import measure


def script(nodes):
    return "*ng_script\nset post_nodes = ( " + " ".join(nodes) + " )\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("post", choices=sorted(measure.POST_NODES))
    parser.add_argument("--folder", default=os.getcwd())
    parser.add_argument("--out", default="save_list.ngs")
    options = parser.parse_args(arguments)
    try:
        nodes = measure.save_list(options.folder, options.post)
    except measure.MeasureError as error:
        # ngspice copies this line into the run log, where a line that starts with Error voids the run
        print(f"Error: save list: {error}", flush=True)
        return 1
    with open(os.path.join(options.folder, options.out), "w") as handle:
        handle.write(script(nodes))
    return 0


if __name__ == "__main__":
    sys.exit(main())
