#include "cache/cache.h"

#include <openssl/evp.h>
#include <unistd.h>

#include <filesystem>
#include <fstream>
#include <memory>
#include <sstream>

#include "error.h"

namespace zoset::cache {

std::string sha256_hex(const std::string& text)
{
    std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context(EVP_MD_CTX_new(), EVP_MD_CTX_free);
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1 ||
        EVP_DigestUpdate(context.get(), text.data(), text.size()) != 1 ||
        EVP_DigestFinal_ex(context.get(), digest, &length) != 1)
        throw Error("SHA-256 failed");
    static const char hex[] = "0123456789abcdef";
    std::string result;
    for (unsigned int i = 0; i < length; ++i) {
        result += hex[digest[i] >> 4];
        result += hex[digest[i] & 15];
    }
    return result;
}

Store::Store(std::string folder) : folder_(std::move(folder))
{
    std::filesystem::create_directories(folder_);
}

std::string Store::path(const std::string& key) const
{
    if (key.size() != 64 || key.find_first_not_of("0123456789abcdef") != std::string::npos)
        throw Error("cache key is not a SHA-256 digest: " + key);
    return folder_ + "/" + key.substr(0, 2) + "/" + key;
}

std::optional<std::string> Store::get(const std::string& key) const
{
    std::ifstream file(path(key));
    if (!file)
        return std::nullopt;
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void Store::put(const std::string& key, const std::string& value) const
{
    std::string target = path(key);
    std::filesystem::create_directories(std::filesystem::path(target).parent_path());

    // Write then rename, so a killed job never leaves half an entry; workers of one run
    // share the store, so each writes its own temporary file
    std::string temporary = target + "." + std::to_string(getpid()) + ".part";
    {
        std::ofstream file(temporary);
        file << value;
        if (!file)
            throw Error("cannot write cache entry " + temporary);
    }
    std::filesystem::rename(temporary, target);
}

}  // namespace zoset::cache
