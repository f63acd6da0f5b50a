about = "the \"hold\" node, a\\b"
