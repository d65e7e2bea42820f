# Runs inside KLayout (klayout -zz -r), where the kit's PCell library is registered.
import json
import os

import pya

requests = json.loads(os.environ["PCELL_REQUESTS"])
library = pya.Library.library_by_name("SG13_dev")
source = library.layout()
layout = pya.Layout()
layout.dbu = 0.001
for request in requests:
    declaration = source.pcell_declaration(source.pcell_id(request["kind"]))
    params = {p.name: p.default for p in declaration.get_parameters()}
    params.update(request["params"])
    variant = layout.create_cell(request["kind"], "SG13_dev", params)
    static = layout.create_cell(request["name"])
    static.copy_tree(variant)
layout.cleanup()
layout.write(os.environ["PCELL_OUTPUT"])
