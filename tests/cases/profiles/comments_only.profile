# comment and nothing else
