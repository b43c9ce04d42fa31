- cell: not_mapping
- kind: cascode_mirror
